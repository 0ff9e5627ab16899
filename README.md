# tomix

tomix is a 2.4 GHz to 100 MHz down-conversion mixer hard macro for the receive path of a
duty-cycled low-power radio on IHP SG13G2. It is a double-balanced Gilbert mixer that runs from
one 1.2 V supply (1.08 to 1.32 V) over -40 to 85 C and powers down to leakage when EN is low.
The LO is at 2.5 GHz and 0 dBm.

The RF transconductor sets the design apart. Its pair M5/M6 has no shared tail: the two sources
are joined only by Rdeg, and each source has its own NMOS sink (M7, M8) of about 1 mA. DC flows
through the sinks and the signal through Rdeg, so Rdeg sets Gm and linearity while the bias
current and the headroom stay where they are. The topology follows "A low-power down-conversion
Gilbert mixer built on a differential transconductor whose ac and dc current paths are
isolated" (Majlesi Journal of Telecommunication Devices, vol. 4, no. 4, 2015), section 2.

```
 LOP/LON --C-- lobuf (CML, rppd loads) --C--+  quad gates biased at VQG = VDD when enabled
                                            |
 RFP/RFN --+-- gm: M5/M6, Rdeg, sinks M7/M8 --> quad M1-M4 --> load 2x350R --C--> ifbuf (NMOS SF) --> IFP/IFN
           |                                                                          1k || 0.5p load
          term: 2x50R rppd, CT from an M5 replica over an rppd
 EN ------ bias: beta multiplier, start-up, power-down switches --> IB_GM IB_CT IB_LO IB_SF, PD, VQG
```

## Results

All figures come from the schematic (kit devices with estimated wire loads), in the run
`signoff run signoff/tomix.toml -v` of 2026-12-24 on this tree. The verdict of that run is
SIGNOFF OPEN: every binding row on transistors is met, the rows that need the model wait for it,
and one of the project's own headroom rows is still unmet (see `signoff/pending`).

| Row | Limit | tt | ss_cold | ff_hot | Notes |
|---|---|---|---|---|---|
| Conversion gain (dB) | at least -2 | 0.33 | 1.44 | -0.75 | |
| Conversion gain, 8 mismatch samples at tt (dB) | at least -2 | 0.01 to 0.70 | | | |
| IIP3, two-tone at -24 dBm per tone (dBm) | at least -6 | 2.87 | | | stretch -2 met |
| Wake-up to within 1 dB of final gain (ns) | at most 200 | 40 | 60 | 30 | 10 ns windows |
| Reference start-up, EN step and 100 ns supply ramp (ns) | at most 200 | 119.9 | 122.6 | 118.2 | includes the ramp |
| Power-down supply current (uA) | at most 2 | | | 0.27 | |
| Active power (mW) | at most 10.5 | 8.34 | | | |
| LO feedthrough at IF, worst of 8 samples (dBm) | at most -40 | -60.2 | | | stretch |
| Sink saturation margin (mV), own row | at least 50 | 46.6 | 29.3 | 65.5 | unmet, pending |
| Pair saturation margin (mV), own row | at least 50 | 188.8 | 87.6 | 271.0 | |
| Quad margin at the LO crossing (mV), own row | at least 0 | 127.1 | 222.1 | 8.9 | |
| IIP3, P1dB, SSB NF, model gain | | | | | model not built yet |

The two-tone bench was checked once outside CI (`runs/two_tone_floor.txt`). With one tone the
IM3 bins hold -116 dBc, against -54 dBc of real IM3 at -24 dBm per tone. From -24 to -30 dBm per
tone the IM3 falls by 18.0 dB and the fundamental by 6.0 dB, a 3:1 slope, and the IIP3 moves
from 2.87 to 2.88 dBm.

Wall time of each bench run in that sign-off run, with eight runs sharing the eight cores:

| Bench | Runs | Wall time of one run |
|---|---|---|
| conversion | 3 corners and 8 samples | 106 to 139 s |
| two_tone | tt | 107 s |
| wake_up | 3 corners | 115 to 119 s |
| power_down | ff_hot | 55 s |
| start_up | 3 corners | 2 s |
| headroom | 3 corners | under 1 s |

The whole sign-off run took 4 min 16 s on 8 cores.

## Getting started

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command
`signoff`, which judges every bench against the specification's limits. Only its last line
SIGNOFF PASS means signed off. On a fresh machine, these two commands do all the set-up:

```
python3 -m pip install -r requirements.txt && make conversion   # typical conversion bench, prints its figures
bash .ci/run                                                     # builds, tests and signs off
```

`.ci/run` installs what it uses and runs `make check`, the test command: it rebuilds the gm/ID
tables and checks them against the committed ones, runs the pytest suite, runs `signoff run` on
every configuration in `signoff/` and prints `signoff/pending`.

## Ports

| Pin | Function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| EN | enable, 1.2 V CMOS, high to run |
| RFP, RFN | RF input, 100 ohm differential, sits at the centre-tap bias and needs ac coupling |
| LOP, LON | LO input, ac-coupled on chip, 0 dBm from 50 ohm per side |
| IFP, IFN | IF output, drives 1 kohm in parallel with 0.5 pF differential |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit per block, and the top level `tomix.spice` |
| `benches/` | ngspice testbenches for the sign-off rows |
| `tomix/` | measurement code used by the benches (DFT bins, IIP3, wake time) |
| `tools/gmid.py`, `tools/gmid/` | gm/ID sweep of the kit's lv MOS and its generated tables |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `review/`, `runs/` | review decks and their recorded runs (`make review`) |
| `doc/` | review table and design notes |
| `tests/` | pytest suite, planted faults |
