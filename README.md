# luzline_sizer

luzline_sizer sizes wideband drivers in the IHP SG13G2 process. It reads a specification, takes the committed design point and turns it into netlists, layouts, bench decks and hand-over views. The first block is `dpa`, a shared-output distributed power amplifier for 2 to 12 GHz at a 2.5 V supply, which drives the transmitter of an impulse-radio UWB tag.

## Set-up

The project runs on Python 3.11 with the SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). The Python packages are pinned in pyproject.toml and are installed with:

```
pip install -e '.[test]'
```

The same step, together with the system packages, is in .ci/run. SciPy is pinned at 1.17.1, because 1.18.1 is not served for Python 3.11 and 1.17.1 is the nearest version that is.

| Command | Result |
|---|---|
| `make` | runs `luzline size` on the default specification (signoff/dpa.limits.toml) and the committed design point, and writes netlists, layouts and bench decks into build/ |
| `make check` | runs the tests, which must all pass |
| `make signoff` | runs `signoff run signoff/dpa.toml` |
| `make clean` | removes build/ |

`luzline study` is the optimiser and is not built yet.

## Sign-off

The project needs the `signoff` tool, which judges the extracted block against the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Items that are not met yet are listed in signoff/pending.
