{#- the enable transient, shared by the enable and stress benches -#}
{# EN rises after RISE and stays high for ON; the small tone is resolved with STEP, about 17 points
   a period of the default specification's 6 GHz #}
{% set rise, on, step = 5e-9, 200e-9, 10e-12 %}
{# the stress bench follows the turn-off with the tone for AFTER, twice the time that the off row
   allows, on a STRESS_STEP of about 8 points a period of 6 GHz, which read the state's highest
   values as 10 ps did (The dpa block on the schematic, section Stress bench) #}
{% set after, stress_step = 0.6e-6, 20e-12 %}
{# the tone-free run that follows the slow tail after EN falls: EN high for LONG_ON of LONG_STOP, on
   the burst's step, because on 0.5 ns ngspice stopped 5 ns after EN's fall at fast_hot_low for a
   timestep too small at the core's qa #}
{% set long_on, long_stop, long_step = 1.5e-6, 5e-6, 0.2e-9 %}
{# a burst cut short: EN high for BURST_ON, then the turn-off followed for BURST_STOP #}
{% set burst_on, burst_stop, burst_step = 38e-9, 1.5e-6, 0.2e-9 %}
{# EN raised again: high for AGAIN_FIRST, low for AGAIN_GAP, then high again for AGAIN_ON, and the
   run followed to AGAIN_STOP on AGAIN_STEP, without the tone #}
{% set again_first, again_gap, again_on, again_stop, again_step = 200e-9, 130e-9, 200e-9, 1.5e-6, 0.2e-9 %}
{# the enable bench raises EN again SETTLE_GAP after it fell, and reads the settling after both rises #}
{% set settle_gap = 1e-6 %}
{% macro pulse(d, high_for) %}PULSE(0 {{ d.fixture.en_high | spice }} {{ rise | spice }} {{ d.fixture.edge | spice }} {{ d.fixture.edge | spice }} {{ high_for | spice }} 1){% endmacro %}
