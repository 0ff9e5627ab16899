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
 RFP/RFN --+-- gm: M5/M6, Rdeg_low || switched shunt, sinks M7/M8 --> quad M1-M4 --> load 2x350R --C--> ifbuf (NMOS SF) --> IFP/IFN
           |                 ^ GS                                                              1k || 0.5p load
          term: 2x50R rppd, CT from an M5 replica over an rppd, VQG from a quad replica and a follower
 EN, GAIN - bias: beta multiplier, start-up, power-down switches, GAIN inverters --> IB_GM IB_CT IB_LO IB_SF, PD, GS
```

GAIN selects one of two gain steps, and only the degeneration moves between them. Rdeg_low (about
800 ohm) joins SP and SN in both steps. In the main step (GAIN high) a shunt of R_s, the switch
M11 and R_s lies across it and brings the degeneration back to 51 ohm. In the low-gain step
(GAIN low) the switch is open, the conversion gain falls by about 6 dB and IIP3 and P1dB rise for
strong signals. SP and SN rest at one dc level, so no dc flows in either path and the sinks, the
pair's operating point and every headroom margin stay where they are. The switch sits at the
shunt's ac midpoint, so its terminals swing only by i R_on / 2.

The headroom at 1.08 V is shared out in tomix_term. CT is an M5 replica's V_GS above an rppd
drop, which puts the sinks' drains 0.18 to 0.27 V above ground. QX lies a long-channel V_GS below
CT, so the pair keeps its own V_GS less that one across it, which grows with its overdrive. VQG is
a quad replica's V_GS above that reference, so the pair's drain, one quad V_GS below VQG, stays
put when the NMOS and PMOS corners move apart. A flipped voltage follower drives VQG, and its
pass device carries only the follower's 50 uA, so VQG can come within 20 mV of a 1.08 V supply
where the stack needs it. At 1.32 V the extra supply goes mostly to the quad, except at ff_hot,
where the follower runs short of headroom and VQG rises by about 120 mV (design notes, The rail
split the headroom at the skewed corners).

## Results

The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, electrical table and
curves. The tables below are kept in step with it. The extracted column has all seven blocks from
their drawn layouts (Magic extraction, capacitance only, with the fingers of each drawn PCell
joined into one instance, `runs/merged.txt`), joined by the top level's estimated wire loads. The
model is fitted at each corner from block runs of that same netlist (`doc/model.md`). The
extracted and model figures come from the release run `signoff run signoff/tomix.toml --release`
of 2026-12-26 on commit 05eda78 (`make release`, `runs/release.txt`), and the schematic ones from
`make schematic` (`runs/schematic.txt`). That run met every row. Its verdict was SIGNOFF FAIL,
because a release allows no open item, and two fault entries are listed misses in
`signoff/pending`: the mirror-width slip aimed at p1db (design notes, The model bench stopped on
a slipped bias) and the slipped QX follower aimed at model_gain. Each slip is caught by a second
entry, at the model_bias and pair_margin rows. The seven cell configurations, the crossings
configuration and the skewed-corner configuration gave SIGNOFF PASS.

Every row of the specification is judged in the main step (GAIN high):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain (dB), schematic / extracted | at least -2 | 1.41 / 0.94 | 2.67 / 2.22 | 0.45 / -0.03 |
| Conversion gain, 8 mismatch samples at tt (dB) | at least -2 | 1.22 to 1.90 / 0.70 to 1.14 | | |
| IIP3, two-tone at -24 dBm per tone (dBm) | at least -6 (stretch -2) | 1.84 / 1.48 | | |
| IIP3, model (dBm) | at least -6 | 1.87 | 0.80 | 2.76 |
| Input P1dB, model (dBm) | at least -17 | -7.67 | -8.79 | -6.78 |
| SSB noise figure, model, estimate from block .noise (dB) | at most 22 | 15.9 | 14.2 | 17.1 |
| Model gain against the whole-chain transient (dB) | at most 0.5 | 0.24 | 0.25 | 0.25 |
| Sink current in the model's block runs (uA), own row | 700 to 1300 | 925.5 | 843.5 | 1098.0 |
| Wake-up to within 1 dB of final gain, 10 pF RF coupling per side (ns) | at most 200 | 50 / 60 | 60 / 90 | 40 / 50 |
| Reference start-up, EN step and 100 ns supply ramp (ns) | at most 200 | 119.8 / 148.3 | 123.5 / 172.9 | 101.7 / 128.5 |
| Power-down supply current (uA) | at most 2 | | | 0.55 / 0.54 |
| Active power (mW) | at most 10.5 | 8.48 / 8.48 | | |
| LO feedthrough at IF, worst of 8 samples (dBm) | at most -40 (stretch) | -54.8 / -62.8 | | |
| Sink saturation margin (mV), own row | at least 50 | 82.0 / 82.0 | 67.6 / 67.6 | 108.1 / 108.1 |
| Pair saturation margin (mV), own row | at least 50 | 121.5 / 121.6 | 97.4 / 97.4 | 213.1 / 213.3 |
| Quad margin at the LO crossing (mV), own row | at least 50 | 218.7 / 220.3 | 216.8 / 218.5 | 121.5 / 123.3 |
| Quad-gate rail overshoot after a 10 uA step (%), own row, extracted | at most 10 | 3.55 | 0.15 | 0.22 |

The low-gain step's rows are the project's own. Each input-referred limit is the specification's
main-step limit moved by the nominal 6 dB step. The two steps side by side, all from the same
release run, on the extracted blocks and the model fitted from it:

| Figure | Main step limit | tt | ss_cold | ff_hot | Low-gain step limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| Conversion gain (dB), extracted | at least -2 | 0.94 | 2.22 | -0.03 | | -5.19 | -3.67 | -6.49 |
| Gain step, main less low (dB), extracted | | | | | 5 to 7 | 6.13 | 5.89 | 6.45 |
| IIP3, model (dBm) | at least -6 | 1.87 | 0.80 | 2.76 | at least 0 | 7.87 | 6.14 | 9.53 |
| IIP3, two-tone, extracted (dBm) | at least -6, -24 dBm per tone | 1.48 | | | at least 0, -18 dBm per tone | 6.89 | | |
| Input P1dB, model (dBm) | at least -17 | -7.67 | -8.79 | -6.78 | at least -11 | -1.34 | -3.05 | 0.29 |
| SSB noise figure, model, estimate (dB) | at most 22 | 15.9 | 14.2 | 17.1 | at most 28 | 21.9 | 20.0 | 23.5 |
| Model gain against the whole chain (dB) | at most 0.5 | 0.24 | 0.25 | 0.25 | at most 0.5 | 0.14 | 0.17 | 0.10 |
| Power-down supply current (uA), extracted | at most 2 | | | 0.54 | at most 2 | | | 0.51 |
| Settling after a GAIN edge, slower edge (ns), extracted | | | | | at most 50 | 20 | 20 | 20 |
| Sink current, low against main (%), extracted | | | | | at most 1 | 3e-6 | 3e-8 | 2e-5 |

The headroom bench holds each margin as the least of both steps, and the two steps give the same
margins to the digits shown, since no dc flows through Rdeg_low or the shunt. The schematic reads
the gain step about 3 dB high, 9.07, 8.93 and 9.29 dB (`runs/schematic.txt`), because it has none of the source nodes'
extracted capacitance, so the step is judged on the extraction only (design notes, The gain step
fell short at 2.4 GHz). On the extracted blocks at eight crossings of supply, temperature and
passives the step is 5.53 to 6.57 dB, least at ff, 1.08 V, 85 C with wcs passives
(`runs/crossings.txt`).

The headroom rows are held again at the five hot low-supply crossings, 1.08 V and 85 C, in the
locked configuration `signoff/tomix_crossings.toml`, and at the four skewed crossings, sf and fs
at 1.08 V and 85 C, in `signoff/tomix_skew.toml`, on the same extracted blocks and in both steps.
The figures are from their release runs of `runs/release.txt`:

| Margin (mV), limit at least 50 | tt | ss, wcs passives | ss, bcs passives | ff, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| Sinks | 67.7 | 60.5 | 60.4 | 76.1 | 71.7 |
| Pair | 84.7 | 81.1 | 52.4 | 90.5 | 106.3 |
| Quad at the LO crossing | 86.7 | 120.6 | 107.7 | 58.0 | 85.2 |

| Margin (mV), limit at least 50 | sf, bcs passives | sf, wcs passives | fs, bcs passives | fs, wcs passives |
|---|---|---|---|---|
| Sinks | 69.4 | 67.5 | 68.2 | 64.1 |
| Pair | 64.3 | 90.1 | 79.8 | 93.2 |
| Quad at the LO crossing | 77.6 | 95.8 | 81.1 | 111.6 |

At ss with bcs passives VQG rests on the supply, so the pair's 52.4 mV there is the most that
supply leaves it. Before VQG was referenced to a quad replica, the skewed crossings left the pair
45.5 mV at sf and the quad 49.0 mV at fs (design notes, The rail split the headroom at the skewed
corners). The least conversion gain over the five crossings and the four skewed ones on the
extracted blocks is -1.10 dB, at ff with wcs passives (`runs/crossings.txt`).

The model is held against the transistors outside CI (`make model-records`), with a stated
tolerance of 1 dB. In the main step its IIP3 is 0.21 to 0.73 dB above the two-tone at the three
corners (`runs/model_iip3.txt`) and its P1dB 0.15 to 0.27 dB below a stepped power sweep
(`runs/model_p1db.txt`). In the low-gain step its IIP3 is 0.86 to 0.98 dB above the two-tone at
-18 dBm per tone (`runs/model_iip3_low.txt`), close to the tolerance, and its P1dB within 0.38 dB
of the power sweep (`runs/model_p1db_low.txt`).

A 0 dBm RF burst of 100 ns followed by -30 dBm leaves the gain within 1 dB of its final value 20
ns after the burst, in both steps at the three corners (`make overload`, `runs/overload.txt`).

The start-up row simulates tomix_bias alone, now from its extraction, which adds up to 49 ns at
ss_cold, much of it through the wiring on the start-up node (design notes, Wiring on NST slowed
the extracted start-up past 200 ns). The headroom rows are operating points, which the capacitance-only
extraction moves only through the resistor strips of the drawn cells. The quad-gate rail's row
reads the drawn tomix_term. At ss and 1.08 V the rail rests on the supply and its loop has no gain
there. Where it regulates, its loop has 74 to 105 degrees of phase margin at the three corners
and the crossings, on the schematic before the blocks around the core were drawn
(`runs/vqg_loop.txt`, `make review`).

Each drawn cell has its own configuration with one row on that block alone, loaded by its real
neighbours, and the LO buffer's by the quad's extraction and the top level's 20 fF on each of LQP
and LQN. A limit that the chain sets is the least value with which the rest of the chain, as
measured when the row was written, still gives -2 dB at every corner, with its derivation beside
the row. The extracted figures are from the release runs, and the schematic ones, with every
cell from its schematic, from `signoff sim signoff/tomix_CELL.toml BENCH --schematic` on
2026-12-26.

| Cell | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| tomix_bias | reference start-up, EN step and supply ramp (ns), schematic / extracted | at most 200 | 119.8 / 148.3 | 123.5 / 172.9 | 101.7 / 128.5 |
| tomix_term | return loss at 2.4 GHz from 100 ohm, tomix_gm's gates as load (dB), schematic / extracted | at least 10 | 22.1 / 21.9 | 19.4 / 19.3 | 24.2 / 23.5 |
| tomix_gm | G at 2.4 GHz in the main step (mS), schematic / extracted | at least 6.91 | 8.89 / 8.85 | 8.98 / 8.94 | 9.35 / 9.31 |
| tomix_quad | current conversion gain, schematic / extracted | at least 0.41 | 0.567 / 0.569 | 0.582 / 0.581 | 0.536 / 0.541 |
| tomix_load | differential impedance at 100 MHz (ohm), schematic / extracted | 595 to 805 | 692 / 688 | 748 / 743 | 636 / 632 |
| tomix_lobuf | LO swing at the quad gates, 2.5 GHz peak differential (mV), schematic / extracted | at least 270 | 409 / 406 | 431 / 427 | 400 / 399 |
| tomix_ifbuf | follower gain at 100 MHz into 1 kohm and 0.5 pF (dB), schematic / extracted | at least -4.6 | -2.77 / -2.92 | -2.54 / -2.68 | -2.89 / -3.04 |

Each block's shortest bench was also run once outside CI at six crossings of supply,
temperature and passives, on the extraction of all seven blocks (`make crossings`,
`runs/crossings.txt`). Every block works there. The reference starts in 119 to 155 ns, the
power-down current is at most 0.49 uA, G is 7.49 to 10.11 mS and the quad's current gain 0.507
to 0.587, and the sinks keep at least 60.4 mV, the pair 52.4 mV and the quad 73.0 mV.

Eight mismatch samples on the extracted blocks at ss_cold and ff_hot, and of the headroom at sf
and fs at 1.08 V and 85 C with typical passives, are in `runs/mismatch.txt` (`make mismatch`). At
ss_cold the sinks keep 59.8 to 85.4 mV, the pair 81.9 to 103.1 mV and the quad 179.6 to 241.0
mV, and the gain is 2.02 to 2.38 dB. At ff_hot the quad keeps 83.5 to 137.9 mV and the gain is
-0.22 to 0.10 dB. At sf the quad keeps 54.8 mV and the pair 58.2 mV at the least. At fs one
sample of the eight leaves the quad 48.5 mV, under the 50 mV that the locked rows hold at the
nominal crossings, where the skewed configuration gives 81.1 mV or more. With the rail and the
bias undrawn the same samples kept 51.6 mV. It is listed in `signoff/pending` (design notes, The
quad's mismatch margin at fs fell with the drawn blocks).

The conversion bench starts from the enabled operating point and measures from 50 to 70 ns. On
the extracted blocks it agrees with its earlier form, which raised EN at 5 ns and measured from
250 to 300 ns, within 0.001 dB of gain, 0.33 dB of LO feedthrough near -102 dBm and 0.001 mW of
power at the three corners (`make conversion-short`, `runs/conversion_short.txt`).

The two-tone bench was checked once outside CI on the schematic (`runs/two_tone_floor.txt`).
With one tone the IM3 bins hold -118 dBc, against -51.7 dBc of real IM3 at -24 dBm per tone.
From -24 to -30 dBm per tone the IM3 falls by 18.0 dB and the fundamental by 6.0 dB, a 3:1
slope, and the IIP3 moves from 1.83 to 1.85 dBm.

`.ci/run` on a clean clone with an empty HOME and only the system's own directories on PATH took
25 min 20 s on 8 cores on 2026-12-26 (commit 05eda78), and 174 CPU-minutes, so about 87 minutes
on 2 cores. Its verdicts were SIGNOFF OPEN for tomix, whose open items are the two listed fault
misses, and SIGNOFF PASS for the crossings, the skewed crossings and each of the seven cells. The
clone has no lock beside it, so its lock check was N/A there, and `signoff lock` passes in the
checkout. The configurations run side by side. The wall time of each, and of each bench in the
main one with up to eight runs sharing the cores, was:

| Configuration or bench | Runs | Wall time |
|---|---|---|
| `signoff/tomix.toml`, rows | | 933 s |
| `signoff/tomix.toml`, faults (start-up, QX follower twice, mirror width twice) | | 512 s |
| conversion | 3 corners and 8 samples | 137 to 218 s each |
| two_tone | tt, in each step | 478 and 557 s |
| wake_up | 3 corners | 372 to 485 s each |
| model, both steps | 3 corners | 246 to 255 s each |
| step_settle | 3 corners | 231 to 236 s each |
| gain_step | 3 corners | 192 to 221 s each |
| power_down | ff_hot, in each step | 193 and 218 s |
| vqg_step | 3 corners | 84 to 101 s each |
| start_up, headroom | 3 corners each | under 7 s each |
| `signoff/tomix_crossings.toml`, whole | | 39 s |
| `signoff/tomix_skew.toml`, whole | | 37 s |
| `signoff/tomix_bias.toml`, whole | | 84 s |
| `signoff/tomix_term.toml`, whole | | 55 s |
| `signoff/tomix_gm.toml`, whole | | 54 s |
| `signoff/tomix_quad.toml`, whole, with its layout fault | | 168 s |
| `signoff/tomix_load.toml`, whole | | 42 s |
| `signoff/tomix_lobuf.toml`, whole, with the quad's extraction | | 130 s |
| `signoff/tomix_ifbuf.toml`, whole | | 50 s |

Every bench simulates the merged netlists of `make merged`, which run about twice as fast as
Magic's on seven drawn cells (`runs/merged.txt`). The transient benches run on KLU, which keeps
the low-gain step's runs as fast as the main step's (design notes, Transients in the low-gain step
ran three times slower), and the row of the low-step two-tone comes first among the project's own
rows, so its run starts early. Each fault runs its corners one after another on a share of the
cores, so the three entries aimed at model rows set the faults' time (506 to 510 s each), and
the model bench runs its eight block decks four at a time for that reason (design notes, The
faults took 18 minutes on seven drawn blocks). The start-up fault and the QX follower's second
entry run only short benches (33 and 32 s with their builds). The first CI run with all seven
cells drawn, before the model's decks ran side by side, took 34 min 16 s (commit b22f2fd). A
further clean-clone run on commit d0944f7, whose changes since 05eda78 are records, documents,
comments and the pending list, took 23 min 19 s and 158 CPU-minutes with the same verdicts.

Setting up `.venv`, the build with its merged netlists, the rule measurement and the pytest suite
take about a minute and a half together.

## Layout

Every block is drawn by a short gdstk script in `layout/` from the kit's PCells, and every device
size is read from the cell's schematic. `make gds` writes `build/gds/CELL.gds`, the pictures
below and, for each cell with MOS, the list of PCells that draw each schematic transistor. Each
cell has a ptap ring and labels its ports on metal with the schematic's names. Areas and
extracted wiring are from each cell's configuration run on 2026-12-25.

| Cell | Arrangement | Area (um2) | Extracted wiring (fF) |
|---|---|---|---|
| tomix_bias | xn1 and the eight units of xn2 (with the four of xn3) as single fingers in one row, xn1 in the middle and dummies at the ends; xp1, xp2, xi1 and xpcb interdigitated in finger pairs; xps, xpns and the output mirrors in one interdigitated row of 1 um fingers; R1 and R_B as serpentines of equal strips with a dummy strip at each end | 13388 | 729 |
| tomix_term | R1 and R2 as 1 um strips interleaved A B A B A B B A B A B A about CT, a dummy strip at each end; xm2 and xm3 each in two halves either side of xm1 and xm9; xm6 and xm13 each in an n-well of its own; every long rail resistor one straight strip | 13120 | 409 |
| tomix_gm | M5/M6 interdigitated two units at a time with a dummy at each end; the shunt R_s, M11, R_s centred between the source straps with a strip of Rdeg_low mirrored either side; M7/M8 interdigitated with M9 in the middle and dummies | 4481 | 404 |
| tomix_quad | each switch in two halves, M1 M2 M3 M4 over M4 M3 M2 M1 (common centroid), dummies at the row ends | 340 | 93 |
| tomix_load | each load in parallel strips interleaved A B A B, a dummy strip at each end, the IF shunt cmim beside | 605 | 21 |
| tomix_lobuf | M1 and M2 interdigitated A B B A with dummies; the tail with its mirror input in the middle; R3 and R4 interleaved strips with dummies; coupling caps and bias resistors mirrored about the signal axis | 7487 | 173 |
| tomix_ifbuf | the followers interdigitated A B B A with dummies; the sinks M3, M4 and the mirror input M7 in one row of 6 um fingers with M7 in the middle; coupling caps mirrored | 6239 | 246 |

![tomix_bias](doc/tomix_bias_layout.png)
![tomix_term](doc/tomix_term_layout.png)
![tomix_gm](doc/tomix_gm_layout.png)
![tomix_quad](doc/tomix_quad_layout.png)
![tomix_load](doc/tomix_load_layout.png)
![tomix_lobuf](doc/tomix_lobuf_layout.png)
![tomix_ifbuf](doc/tomix_ifbuf_layout.png)

Magic extracts one transistor for every gate stripe, 729 in all, and gives each the outer fringe
capacitance of a stand-alone device, which the kit's card gives once to a device with ng fingers.
`make merged` therefore takes Magic's netlist of each cell (`signoff extract`) and joins the
fingers of every drawn PCell into one instance with ng, 385 in all (`tools/merge.py`), and every
bench simulates that netlist (`extracted =` in the configurations). It reads the conversion gain
0.34 to 0.63 dB higher than Magic's and runs in half the time (`runs/merged.txt`, design notes,
Seven extracted cells would have doubled every run).

`tools/rules.py` measures two of the kit's rules on each built GDS, and CI fails on a
violation: the largest distance from N+ Activ outside NWell to a substrate tie (LU.b, 20 um) and
the least space beside wide metal (M1.e, Mn.e, M1.f, Mn.f and TM2.bR).

## Getting started

The project needs ngspice, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, `python3` with its
venv module (Debian's python3-venv) and the sign-off command `signoff`, which judges every bench,
layout and extraction against the specification's limits. Only its last line SIGNOFF PASS means
signed off. On a fresh machine, these two commands do all the set-up:

```
make setup conversion   # Python environment in .venv, then the typical conversion bench
bash .ci/run            # builds, tests and signs off
```

Debian's own `python3` refuses `pip install` (PEP 668), so `make setup` makes a virtual
environment in `.venv` from the first `python3` on PATH and installs `requirements.txt` into it.
The Makefile puts `.venv/bin` first on PATH, so every recipe, bench post script and fault build
runs that environment's `python3`. Activate it (`. .venv/bin/activate`) before running `signoff`
or a script by hand. Without `.venv` the `python3` already on PATH is used, and the build, test
and sign-off targets stop with a message if it lacks the pinned packages.

`.ci/run` installs the Debian packages it is missing (make, patch, git, rsync, python3 and
python3-venv) as root or through sudo, and otherwise stops with their names. ngspice, KLayout,
Magic, netgen and `signoff` come with the machine and must be on PATH (on this machine they are
in `/usr/local/bin`). It then runs `make setup` and `make check`, the test command: it rebuilds
the gm/ID tables and checks them against the committed ones, draws the seven cells and writes
their merged netlists, measures their rules, runs the pytest suite, runs `signoff run` on every configuration in `signoff/` (the
main one, the hot low-supply crossings, the skewed crossings and one for each drawn cell) and prints
`signoff/pending`.

We tried both commands on fresh clones of commit 05eda78, each clone used once. The first
command took 2 min 28 s with an empty HOME and 2 min 26 s with an empty HOME and only the system's
own directories on PATH, where `make setup` builds `.venv` from Debian's `python3`. Both printed
cg_db = 0.93891. The second took 25 min 20 s with an empty HOME and the system-only PATH together
(the CI run above). Each fault's copy of the
project includes `.venv` (about 300 MB).

Records too long for CI are make targets that write `runs/NAME.txt` with the commands that made
them: `make review` (with the quad-gate rail's loop gain), `make crossings` (with the gain step
on the drawn blocks), `make mismatch`, `make schematic`, `make model-records` (the model beside the
transistors in both steps), `make sweeps` (blockers, dynamic range, temperature and supply, and
the gain against input power in both steps, with their plots in `doc/`), `make
conversion-short` (the conversion bench beside its earlier form), `make overload` (recovery from
a 0 dBm burst in both steps), `make step-sizing` (the gain step against the switch's width) and
`make release` (`signoff run --release` on every configuration). Use `-j8`.

## Ports

| Pin | Function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| EN | enable, 1.2 V CMOS, high to run |
| GAIN | gain step, 1.2 V CMOS, high for the main step, low for the low-gain step |
| RFP, RFN | RF input, 100 ohm differential, sits at the centre-tap bias and needs ac coupling of at most 10 pF per side |
| LOP, LON | LO input, ac-coupled on chip, 0 dBm from 50 ohm per side |
| IFP, IFN | IF output, drives 1 kohm in parallel with 0.5 pF differential |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit per block, and the top level `tomix.spice` |
| `benches/` | ngspice testbenches for the sign-off rows |
| `layout/` | gdstk scripts of the drawn cells, their shared kit helpers, and the configuration that extracts them for `make merged` |
| `tomix/` | measurement code used by the benches (DFT bins, IIP3, wake time, current gain), the model (`model.py`, `fit.py`) and its sweeps |
| `model/` | the model's block decks |
| `tools/gmid.py`, `tools/gmid/` | gm/ID sweep of the kit's lv MOS and its generated tables |
| `tools/rules.py` | the project's own measurement of LU.b and the wide-metal spaces |
| `tools/merge.py` | joins the fingers of each drawn PCell in an extraction into one instance (`make merged`), and the merging studied in `runs/merged.txt` |
| `signoff/` | sign-off configurations, the locked limits, the drawn cells and headroom rows that the main, crossings and skewed configurations share (`signoff/shared/`), and the pending list |
| `review/`, `runs/` | review decks and their recorded runs |
| `doc/` | datasheet, model equations, review table, design notes, the seven layout pictures (written by `make gds`) and the sweep plots (written by `make sweeps`) |
| `tests/` | pytest suite, planted faults |
