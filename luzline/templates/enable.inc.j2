{#- the enable transient, shared by the enable and stress benches -#}
{# EN rises after RISE and stays high for ON; the small tone is resolved with STEP, about 17 points
   a period of the default specification's 6 GHz #}
{% set rise, on, step = 5e-9, 200e-9, 10e-12 %}
{# the stress bench follows the turn-off with the tone for AFTER, because ENB's slow rise delays it
   by up to 1.2 us, on a STRESS_STEP of about 8 points a period of 6 GHz, which read the
   state's highest values as 10 ps did (The dpa block on the schematic, section Stress
   bench) #}
{% set after, stress_step = 1.5e-6, 20e-12 %}
{# the tone-free run that follows the slow tail after EN falls: EN high for LONG_ON of LONG_STOP #}
{% set long_on, long_stop, long_step = 1.5e-6, 5e-6, 0.5e-9 %}
{# a burst cut short: EN high for BURST_ON, then the turn-off followed for BURST_STOP #}
{% set burst_on, burst_stop, burst_step = 20e-9, 2e-6, 0.2e-9 %}
{% macro pulse(d, high_for) %}PULSE(0 {{ d.fixture.en_high | spice }} {{ rise | spice }} {{ d.fixture.edge | spice }} {{ d.fixture.edge | spice }} {{ high_for | spice }} 1){% endmacro %}
