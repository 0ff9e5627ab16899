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
 LOP/LON --C-- lobuf (CML, rppd loads) --C--+  quad gates biased at VQG
                                            |
 RFP/RFN --+-- gm: M5/M6, Rdeg, sinks M7/M8 --> quad M1-M4 --> load 2x350R --C--> ifbuf (NMOS SF) --> IFP/IFN
           |                                                                          1k || 0.5p load
          term: 2x50R rppd, CT from an M5 replica over an rppd, VQG one quad V_GS above about 0.5 V
 EN ------ bias: beta multiplier, start-up, power-down switches --> IB_GM IB_CT IB_LO IB_SF, PD
```

The headroom at 1.08 V is shared out by two replicas in tomix_term. CT is an M5 replica's V_GS
above an rppd drop, which puts the sinks' drains 0.18 to 0.27 V above ground. VQG is a quad
replica's V_GS above about 0.5 V, which puts the pair's drain near 0.5 V at every supply, so the
extra supply at 1.32 V goes to the quad and not to the pair.

## Results

The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, electrical table and
curves. The table below is kept in step with it. The extracted column has tomix_gm, tomix_quad
and tomix_load from their drawn layouts (Magic extraction, capacitance only) and the other
blocks from their schematics with the top level's estimated wire loads. The model is fitted at
each corner from block runs of that same netlist (`doc/model.md`). The extracted and model
figures come from the release run `signoff run signoff/tomix.toml --release` of 2026-12-25
(`make release`, `runs/release.txt`), and the schematic ones from `make schematic`
(`runs/schematic.txt`). That run met every row. Its verdict was SIGNOFF FAIL, because the faults
check did not count the mirror-width fault as caught: the model bench stops on it without a
figure. The model fault is now a slip of the quad-gate rail's feed, which moves the model's gain,
and the mirror-width fault stays as a listed miss in `signoff/pending` (design notes, Rdeg sets
less of IIP3 than planned). The three cell configurations gave SIGNOFF PASS.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain (dB), schematic / extracted | at least -2 | 1.39 / 0.79 | 2.75 / 2.23 | 0.59 / -0.05 |
| Conversion gain, 8 mismatch samples at tt (dB) | at least -2 | 1.14 to 1.64 / 0.60 to 1.16 | | |
| IIP3, two-tone at -24 dBm per tone (dBm) | at least -6 (stretch -2) | 1.77 / 1.34 | | |
| IIP3, model (dBm) | at least -6 | 1.92 | 0.83 | 3.06 |
| Input P1dB, model (dBm) | at least -17 | -7.65 | -8.81 | -6.50 |
| SSB noise figure, model, estimate from block .noise (dB) | at most 22 | 16.0 | 14.3 | 17.3 |
| Model gain against the whole-chain transient (dB) | at most 0.5 | 0.26 | 0.19 | 0.24 |
| Wake-up to within 1 dB of final gain (ns) | at most 200 | 40 / 40 | 60 / 60 | 40 / 40 |
| Reference start-up, EN step and 100 ns supply ramp (ns) | at most 200 | 123.5 | 126.5 | 119.5 |
| Power-down supply current (uA) | at most 2 | | | 0.37 / 0.36 |
| Active power (mW) | at most 10.5 | 8.63 / 8.63 | | |
| LO feedthrough at IF, worst of 8 samples (dBm) | at most -40 (stretch) | -65.0 / -66.1 | | |
| Sink saturation margin (mV), own row | at least 50 | 77.7 / 77.7 | 61.3 / 61.3 | 100.1 / 100.1 |
| Pair saturation margin (mV), own row | at least 50 | 116.8 / 117.0 | 52.6 / 52.7 | 166.2 / 166.4 |
| Quad margin at the LO crossing (mV), own row | at least 50 | 229.1 / 230.8 | 270.8 / 272.4 | 178.6 / 180.3 |

The model is held against the transistors outside CI (`make model-records`): its IIP3 is 0.43 to
0.75 dB above the two-tone at the three corners (`runs/model_iip3.txt`) and its P1dB 0.12 to
0.16 dB below a stepped power sweep (`runs/model_p1db.txt`), both within the stated 1 dB.

The start-up row simulates tomix_bias alone, which is not drawn, so it has one figure. The
headroom rows are operating points, which the capacitance-only extraction moves only through
the resistor strips of the drawn loads.

Each drawn cell has its own configuration with one row on that block alone, loaded by its real
neighbours. Its limit is the least value with which the rest of the chain, as measured on the
schematic, still gives -2 dB at every corner. The figures are from `signoff run
signoff/CELL.toml -v` of 2026-12-25, schematic figures from `signoff sim ... --schematic`.

| Cell | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| tomix_gm | G at 2.4 GHz (mS), schematic / extracted | at least 6.91 | 8.87 / 8.82 | 8.92 / 8.88 | 9.31 / 9.27 |
| tomix_quad | current conversion gain, schematic / extracted | at least 0.41 | 0.569 / 0.550 | 0.587 / 0.573 | 0.546 / 0.525 |
| tomix_load | differential impedance at 100 MHz (ohm), schematic / extracted | 595 to 805 | 692 / 688 | 748 / 743 | 636 / 632 |

The crossings of supply, temperature and passives against transistors were run once outside
CI (`make crossings`, `runs/crossings.txt`). Every block works there and the sinks and quad keep
their 50 mV. The pair does not at ss, 1.08 V and 85 C (14.0 mV, and -2.3 mV with bcs passives),
which is listed in `signoff/pending`.

Eight mismatch samples on the extracted core at ss_cold and ff_hot are in `runs/mismatch.txt`
(`make mismatch`). At ff_hot the quad keeps 138 to 218 mV and the gain is -0.27 to 0.29 dB. At
ss_cold the gain is 2.15 to 2.55 dB, but the sinks keep only 46.5 to 69.5 mV and the pair 47.5
to 60.9 mV, so a sample or two falls just short of 50 mV there.

The two-tone bench was checked once outside CI on the schematic (`runs/two_tone_floor.txt`).
With one tone the IM3 bins hold -118 dBc, against -51.5 dBc of real IM3 at -24 dBm per tone.
From -24 to -30 dBm per tone the IM3 falls by 18.0 dB and the fundamental by 6.0 dB, a 3:1
slope, and the IIP3 moves from 1.77 to 1.79 dBm.

`.ci/run` on a clean clone with an empty HOME took 26 min 38 s on 8 cores on 2026-12-25
(commit 7ca25fb), with the figures above. Its verdicts were SIGNOFF OPEN for tomix, whose only
open item is the listed mirror-width fault, and SIGNOFF PASS for each cell. The wall time of
each configuration, and of each bench in the main one with up to eight runs sharing the cores,
was:

| Configuration or bench | Runs | Wall time |
|---|---|---|
| `signoff/tomix.toml`, rows | | 998 s |
| `signoff/tomix.toml`, faults (start-up, VQG feed, mirror width) | | 434 s |
| conversion | 3 corners and 8 samples | 353 to 395 s each |
| two_tone | tt | 375 s |
| wake_up | 3 corners | 392 to 398 s each |
| model | 3 corners | 208 to 217 s each |
| power_down | ff_hot | 165 s |
| start_up, headroom | 3 corners each | under 3 s each |
| `signoff/tomix_gm.toml`, whole | | 12 s |
| `signoff/tomix_quad.toml`, whole, with its layout fault | | 126 s |
| `signoff/tomix_load.toml`, whole | | 9 s |

The model fault reruns the model bench at every corner, which is most of the faults' time.

Build, rule measurement and the pytest suite take about a minute together.

## Layout

The transconductor, the quad and the loads are drawn by short gdstk scripts in `layout/` from
the kit's PCells, and every device size is read from the cell's schematic. `make gds` writes
`build/gds/CELL.gds` and the pictures below. Each cell has a ptap ring and labels its ports on
metal with the schematic's names.

| Cell | Arrangement | Area (um2) | Extracted wiring (fF) |
|---|---|---|---|
| tomix_gm | M5/M6 interdigitated with a dummy at each end, Rdeg centred between the source straps, M7/M8 interdigitated with M9 in the middle and dummies | 3611 | 397 |
| tomix_quad | each switch in two halves, M1 M2 M3 M4 over M4 M3 M2 M1 (common centroid), dummies at the row ends | 340 | 93 |
| tomix_load | each load in parallel strips interleaved A B A B, a dummy strip at each end, the IF shunt cmim beside | 605 | 21 |

![tomix_gm](doc/tomix_gm_layout.png)
![tomix_quad](doc/tomix_quad_layout.png)
![tomix_load](doc/tomix_load_layout.png)

`tools/rules.py` measures two of the kit's rules on each built GDS, and CI fails on a
violation: the largest distance from N+ Activ outside NWell to a substrate tie (LU.b, 20 um) and
the least space beside wide metal (M1.e, Mn.e, M1.f, Mn.f and TM2.bR).

## Getting started

The project needs ngspice, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off
command `signoff`, which judges every bench, layout and extraction against the specification's
limits. Only its last line SIGNOFF PASS means signed off. On a fresh machine, these two commands
do all the set-up:

```
python3 -m pip install -r requirements.txt && make conversion   # typical conversion bench, prints its figures
bash .ci/run                                                     # builds, tests and signs off
```

`.ci/run` installs what it uses and runs `make check`, the test command: it rebuilds the gm/ID
tables and checks them against the committed ones, draws the three cells, measures their rules,
runs the pytest suite, runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`.

Records too long for CI are make targets that write `runs/NAME.txt` with the commands that made
them: `make review`, `make crossings`, `make mismatch`, `make schematic`, `make model-records`
(the model beside the transistors), `make sweeps` (blockers, dynamic range, temperature and
supply, with their plots in `doc/`) and `make release` (`signoff run --release` on every
configuration). Use `-j8`.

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
| `layout/` | gdstk scripts of the drawn cells and their shared kit helpers |
| `tomix/` | measurement code used by the benches (DFT bins, IIP3, wake time, current gain), the model (`model.py`, `fit.py`) and its sweeps |
| `model/` | the model's block decks |
| `tools/gmid.py`, `tools/gmid/` | gm/ID sweep of the kit's lv MOS and its generated tables |
| `tools/rules.py` | the project's own measurement of LU.b and the wide-metal spaces |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `review/`, `runs/` | review decks and their recorded runs |
| `doc/` | datasheet, model equations, review table, design notes, the layout pictures (written by `make gds`) and the sweep plots (written by `make sweeps`) |
| `tests/` | pytest suite, planted faults |
