# Design notes

Failures met while building the first transistor cut of tomix, each with its cause and fix.
Figures come from the schematic with estimated wire loads, in the runs named.

## The gm sinks carried 0.86 mA instead of 1 mA

The first cut gave M7 and M8 a 1:10 ratio to the mirror input. At tt the sinks carried 0.86 mA
(a scratch operating point with an ideal stand-in bias, not kept).
The lv NMOS has gds/ID near 0.7 per volt at L = 0.5 um (0.6 per volt at L = 1 um), and the
sinks sit at 0.2 V while the diode sits at its V_GS of 0.38 V. Widening the sinks to 1:11.4 fixed
tt but not the corners, because the V_GS of the diode moves with the corner: the ratio became 9.6
at ss_cold and 11.4 at ff_hot, and at ff_hot I x R_L reached 0.41 V and pushed the quad into
triode (earlier versions of the headroom review run, since overwritten). We put an rppd in the diode's drain so that it takes off part of the diode's V_GS as a
near-constant I x R drop, which brings the diode close to the sinks' V_DS, and returned to
1:10. A drop of 0.17 V still left the ratio at 11.0 at ff_hot, where the diode's V_GS is lowest,
and the quad 9 mV inside triode at the LO crossing (an earlier headroom run, since overwritten).
With 0.12 V the ratio is 9.5 at tt, 8.7 at ss_cold and 10.4 at ff_hot, and the quad sits 9 mV
above the triode edge at ff_hot (the headroom review run of the first cut, since replaced). The gain
at tt fell by 0.1 dB.

## The CT driver fell short at ss_cold

The PMOS CT driver was first drawn at L = 0.5 um in strong inversion. At ss_cold only 0.26 V is
left across it, so it left saturation and the CT current fell to 0.50 mA with the ideal
stand-in bias used at that stage (a scratch run, not kept). It is now at L = 0.35 um near gm/ID 12. With the real bias it
gave 0.47 mA at ss_cold, because IB_CT itself was low there (the same run). The CT current is
now cascoded and the driver gives 0.53 mA at ss_cold (``runs/op_probe.txt``).

## The sinks had 8 mV of margin at ss_cold

The CT replica was drawn at 0.65 of the pair's width while the CT to sink current ratio is
about 0.6, so the pair ran at a higher density than its replica and took more V_GS, which came
out of the sinks' V_DS. The replica is now 0.6 of M5 and its rppd drops 0.21 V at tt. The sinks
sat 29 mV above V_DSsat at ss_cold (the same run), still short of the 50 mV that the own row
``sink_margin`` asks for. The section on the CT current below closes it.

## Conversion gain margin at the corners

With Rdeg at 70 ohm the gain was -0.1 dB at tt with an ideal stand-in bias, too close to the
-2 dB limit once the corners take their share. Rdeg is now 45 ohm. The tt two-tone IIP3 went from
+4.1 to +3.0 dBm with the stand-in bias (a scratch run, not kept).

## The reference moved with the supply

The weak-inversion beta multiplier first moved by about 10 % between 1.08 and 1.32 V through
DIBL in its long devices (block-level runs of the bias, not kept). The 8x device and the PTAT copy are now cascoded from a separate
strong-inversion bias.

## Power-down current through nodes held at VDD

With the PMOS mirror gates clamped to VDD, drains of long-L NMOS that connect to those nodes
leaked 0.53 uA at ff_hot (a block-level run of the bias, not kept). Each such node now reaches the long-L NMOS only through a
minimum-length switch, which leaks 6 to 7 times less for the same width
(``runs/device_leakage.txt``).

## A start-up measure that found no overshoot voided the run

The start-up bench takes the settling time as the later of the last crossings of the 98 % and
102 % bands. A run with no overshoot never crosses 102 %, and the sign-off tool treats a failed
measure that other lines use as a broken run. The bench now presets the result and prints
``start_ns = 1000`` where the rise itself is missing, and the four band measures are listed as
allowed to fail.

## Data files written with too few digits

ngspice writes eight significant digits by default. After ``linearize`` with a step that is not
a round number, the time column then looks non-uniform and the measurement code refuses it. The
decks set ``numdgt=15`` before ``wrdata``.

## The quad sat in triode at 1.32 V

With the quad-gate rail switched to VDD, the quad's V_DS at the LO crossing is its own V_GS less
I x R_L, whatever the supply, while the whole extra supply at 1.32 V went to the pair. At ff_hot
the quad held 8.9 mV, and an 8-sample run there put it up to 24.5 mV into triode. We now make
VQG in tomix_term: a copy of the CT current flows through a diode-connected quad replica into an
rppd, so VQG sits one quad V_GS above about 0.5 V and the pair's drain lands near 0.5 V at every
supply. The quad also grew from 32 to 64 um, which lowers its V_GS and V_DSsat. At 1.08 V the
PMOS that feeds the rail runs out of headroom, and VQG rests about 90 mV below VDD.

## The CT current followed the supply

IB_CT came from an NMOS copy whose drain sits a PMOS V_SG below VDD. It moved by 14 % over 1.08 to
1.32 V, and with it the sinks' V_DS (200 mV at 1.08 V and 256 mV at 1.32 V, ff at 85 C). At
ss, 1.08 V and 85 C the sinks were 11 mV inside triode. The copy is now cascoded from NC and sized
to 6.25 times NS.

Three attempts led there, each run at the three corners and the crossings with a scratch probe
deck (not kept):
- A PTAT share in IB_CT, from 11 units of the core's diode, so that the replica's drop would rise
  with temperature as the sinks' V_DSsat does. The drop rose too fast: at ss_cold the sinks
  fell into triode and at ff_hot they sat 85 mV above V_DSsat.
- The PS copy alone, cascoded. The supply dependence went, but at ss, 1.08 V and 85 C the sinks
  held 20 mV and the pair sank below the triode edge.
- The same, with pair, sinks and quad widened (below). This is the present circuit.

## The stack did not fit at 1.08 V and 85 C

At 1.08 V and 85 C, I x R_L, the quad's and the pair's V_DSsat (about 0.2 V each at the first
sizes), the sinks' V_DSsat and three 50 mV margins add up to more than the supply. We widened the
pair from 60 to 120 um, the sinks from 200 to 300 um (and the mirror input with them) and the
quad from 32 to 64 um. The pair's gm grew with it, and over the whole change the schematic's
conversion gain rose by 1.1 to 1.3 dB (`runs/schematic.txt` against the earlier sign-off run).
The pair still missed its 50 mV at ss, 1.08 V and 85 C (14.0 mV, and -2.3 mV with bcs
passives). VQG stopped about 95 mV below VDD there, because the PMOS that fed the rail left
saturation, and a wider feed PMOS (six instead of three times the CT mirror) moved VQG by less than
10 mV in a scratch run. In the ss_cold mismatch run on the extracted core the sinks kept 46.5 to
69.5 mV and the pair 47.5 to 60.9 mV, so the margin at 1.08 V was thin at ss. The temperature
sweep at the tt process showed the same edge: at 1.08 V the pair kept 49.7 mV at 55 C and 39.7 mV
at 85 C. These figures come from the crossings, mismatch and temperature records of that circuit,
since rerun. The section on hot low supply below closes the case.

## Output cascodes in the bias gave little

Cascoding the PMOS outputs of tomix_bias moved the sink current over 1.08 to 1.32 V at ff and
85 C by 7.3 % instead of 9.3 %. The rest comes from the core itself (3 %) and from the sinks' own
V_DS. At 1.08 V the cascodes took enough headroom to cut the outputs by 5 %. We removed them.

## Gain spread in the mismatch run

The 8-sample run at tt spread the gain over 0.69 dB (0.009 to 0.695 dB). The sink current
followed the reference, whose PTAT share came from a weak-inversion diode of 2.5 um2 and its
4-unit copy. At gm/ID near 25 their mismatch set a sigma of 5.2 % on the PTAT current and 4.8 %
on the sink current (scratch probe runs with 8 samples, not kept). The diode, its 8-unit partner,
the PTAT copy and the start-up sense now use L = 1 um at four times the area. The PTAT sigma fell
to 4.1 %, the sink current's to 3.7 %, and the gain spread to 0.50 dB (1.14 to 1.64 dB, from
`signoff sim signoff/tomix.toml conversion --corner tt --samples 8`). Doubling the PMOS mirror of
the core as well brought the PTAT sigma to 2.7 %, but its gate charge slowed the start-up to
217 to 233 ns, so we left it.

## The extraction cost more gain than estimated

We expected the extracted core to cost 0.1 to 0.3 dB of conversion gain. The sign-off run gave
0.79, 2.23 and -0.05 dB at tt, ss_cold and ff_hot against 1.39, 2.75 and 0.59 dB on the schematic
(`runs/schematic.txt` before the quad-gate rail changed), 0.5 to 0.65 dB. At tt the block rows
place 0.05 dB in the transconductor (G from 8.87 to 8.82 mS), 0.30 dB in the quad (current gain
from 0.569 to 0.550) and 0.05 dB in the loads. The other 0.2 dB is not split out. The ff_hot
margin against -2 dB is still near 2 dB.

Most of the quad's share is not wiring. Magic writes each gate stripe as a transistor of its
own, and the kit's lv card gives every instance one outer fringe capacitance however many
fingers it has, so the 16 fingers of a quad switch carry 16 fringes where the drawn device, two
PCells of ng=8, carries two. With one instance per drawn PCell the quad's current gain is 0.569
at tt, close to the schematic's 0.568, and the conversion gain 0.25 to 0.47 dB higher (`runs/merged.txt`).
We still sign off on Magic's netlist, whose figures are the lower ones.

## The wide-metal measure missed two wide lines side by side

`tools/rules.py` first found the space beside a wide line with KLayout's shielded separation
check of the metal against its own wide part, as the kit's deck writes M1.e and Mn.e. Every wide
line is also in the metal layer, and the shielded check then hid a second wide line beside the
first. Two 0.8 um Metal2 lines 0.23 um apart passed, and on tomix_quad the tool reported no
neighbour where Metal2 tracks sit 0.255 um apart. The check now runs unshielded, and a test
draws two wide lines at 0.25 and 0.23 um. We did not run the kit's deck on that case.

## Two equal PCell requests crashed the device build

KLayout returns one variant for two requests with equal parameters, and the device script then
deleted it twice. A quad of ng = 2, whose half equals its dummy, stopped the build. The script
now makes each variant once and maps every requested name to it.

## The IF path read 27 % low at the crossing

The first IF path deck of the model took Z_IF as the IF voltage over the injected current, with
the quad held at its LO crossing. It read 174 ohm at tt, and the model's conversion gain came out
2.5 dB below the whole-chain run of the same bench. At the crossing all four switches conduct,
and their output conductance shunts the loads, while a switching quad leaves one conducting
device on each side as a cascode. The deck now divides by the current that the load and
followers receive, the injected current less what the quad draws through its ammeters, and
reads 239 ohm at tt. The quad's own current at its drains is in the quad run.

## The quad run stopped short of compression at ff_hot

The quad run first drove fixed RF currents of up to 0.75 mA per side. At ff_hot the sinks carry
1.09 mA and the transconductor's output at the 1 dB point was 1.68 mA differential, beyond the
1.57 mA that the quad had seen, so the P1dB search stopped with an error. Steps of up to 97 % of the sink current still fell
short at ss_cold, because the pair's drain capacitance takes about 13 % of the injected current.
The steps are now 5, 40, 75 and 110 % of the sink current of that corner, set after the
operating point, and the search shortens its step near the end of a fitted range. The quad's
current stays positive at the top step.

## The describing-function fit was too strict for a compressed follower

With the IF followers' sinks cut to a tenth in a scratch copy, the IF path's gain fell from 166
to 121 ohm over the four steps, and a fit of a1, a3 and a5 missed one step by 0.2 %. The bench
then stopped instead of printing a figure. The describing-function fits now allow 1 % of the gain
(0.09 dB). The transconductor's dc fit keeps 0.1 % of full scale.

## Rdeg sets less of IIP3 than planned

We looked for a slip in a circuit that would take a model figure past its limit. In scratch
runs of the model decks on patched copies, not kept, a tenfold wider Rdeg (about 4.5 ohm) moved
the model's IIP3 at tt from +1.9 to -1.4 dBm only, and the followers at a tenth of their current
gave -2.1 dBm and a P1dB of -11.4 dBm. The load resistors at 640 ohm, the quad-gate rail moved
either way and the quad at a tenth of its width did not reach -6 dBm either. The pair runs at
gm/ID near 15, so 2/gm is about 145 ohm against Rdeg's 45 ohm, and the pair's moderate inversion
sets most of the third-order term. The margins are 7 to 9 dB on IIP3 and 9 to 10 dB on P1dB.

The class-A clip follows the sink current. A mirror-input slip in tomix_gm (M9 at 60 instead of
30 um) leaves the sinks at 378 uA at tt. The model bench then stopped on its first operating
point, and the faults check counted the row without a figure as an error, so that fault was not
caught. The section on the model bench below says how it now reaches the model.

The model fault that moved a figure was first a slip in the quad-gate rail's feed in tomix_term:
xm5 at 48 instead of 96 um. VQG fell from 1057 to 812 mV at tt and the pair's margin at the LO
crossing to -78 mV (scratch headroom run on the patched copy). The model's transconductor run
holds the quad at its crossing and read G at 6.57 mS, while inside the switching mixer the pair
gave 7.74 mS, so the model's gain missed the whole mixer's by 1.06 to 2.22 dB at the three corners
and model_gain failed (scratch runs of the model decks on the patched netlist, not kept). The
transistor rows on conversion gain still passed. The model cannot represent a pair that is in
triode only near the crossing, and model_gain is the row that says so. Once the rail became a
follower (below), the feed's width no longer set VQG, and the fault moved to the QX follower xm8
drawn at 1 instead of 100 um. VQG falls from 1064 to 818 mV at tt, the pair sits 74 mV inside
triode at the crossing, and the model's gain misses the whole mixer's by 1.22 and 2.85 dB at tt
and ss_cold (scratch headroom and model runs on the patched copy, not kept).

## The pair ran out of headroom at hot low supply

At 1.08 V and 85 C the pair kept 39.7 mV at the tt process, 28.8 mV at ss and -2.1 mV at ss with
bcs passives on the extracted core, while the quad kept 105 to 187 mV. A probe of the schematic at
the three corners and the five hot low-supply crossings (scratch runs, not kept) showed why: the
PMOS that fed VQG from the CT mirror sat in triode at every corner, tt included (143 mV across it
against a V_DSsat of 198 mV), so VQG was set by the feed's triode curve and not by the quad replica
below it. At 1.08 V it stopped 90 to 130 mV below VDD, and the pair's drain one quad V_GS lower.

Three attempts, each run at the three corners and the five crossings in scratch copies (not kept):
- The quad and its replica at L = 0.18 um, whose threshold is about 45 mV lower. The pair at ss
  with bcs passives rose only to 25 mV, because the replica moved down with the quad, and the
  quad's current gain fell by 2 to 7 %.
- QX from a source follower, stiff against the replica's current, with a feed three to five times
  the replica's current and the quad at L = 0.15 to 0.18 um. The pair at ss with bcs passives
  reached 57 to 69 mV, but the quad at ff, 1.08 V, 85 C fell to 75 to 63 mV. A mirrored feed's
  ceiling is soft, so it starves the replica at ss, where VQG must come closest to the supply, and
  not at ff, and every change moved one crossing against the other.
- A flipped voltage follower. This is the present circuit.

VQG is now one PMOS V_SG (xm6) above QX, and the pass device xm5 has only xm6's 46 uA to carry,
so its gate is pulled down as far as needed and VQG comes within 16 to 19 mV of a 1.08 V supply
at ss. QX is a long-channel V_GS below the centre tap, so the pair keeps its own V_GS less that one
across it. The quad stays at L = 0.13 um and the drawn core is unchanged. The loop has 82 to 111
degrees of phase margin where it regulates, and no gain where VQG rests on the supply
(`runs/vqg_loop.txt`). The margins at the crossings are in `runs/crossings.txt` and in the
crossings configuration's rows.

The first follower drew 484 uA in power-down at ff_hot. With CT and QX clamped low, the gate of xm6
sat at 0 V and joined xm5's gate to the clamped VQG, so xm5 stayed on against the clamp. A PMOS
header xm10, off in power-down, now feeds xm5. The long-channel follower xm8 then leaked 1.4 uA
from VDD with its gate at 0 V, so its drain moved behind the same header. Power-down current at
ff_hot is 0.52 uA (scratch power_down runs, and `runs/schematic.txt`).

## The model bench stopped on a slipped bias

The model bench stopped on the first operating point whose sink current lay more than 30 % from
1 mA. A bench that stops gives no figure, and the faults check counted the mirror-width slip as an
error and not as a catch (the release run on commit 197c0c8). The bench now prints the
sink current farthest from 1 mA over its four block runs as a figure, which the row model_bias
holds within 700 to 1300 uA, and goes on to every other figure. On the slipped copy it prints
378, 305 and 499 uA and a P1dB of -11.1, -12.9 and -9.3 dBm at tt, ss_cold and ff_hot (the
fault's model runs in the release run, `runs/release.txt`), so the entry aimed at p1db stays a
listed miss.

## A fault that could not run was missing from the release record

The first release run on the follower rail reported the QX follower fault as an error, because
its patch still named xm8's drain VDD after the power-down header moved it to VS. The release
record keeps only the failing items of each check, so the error did not show in it. The patch now
applies to the present circuit, and the record keeps error items as well (`make release`).

## The gain step fell short at 2.4 GHz

Shunting the single-step Rdeg can't give the low-gain step, because 2/gm is most of K, so the
step goes down from the main step. Rdeg_low joins SP and SN in both steps, and a shunt of R_s,
M_sw and R_s across it brings the main step back to 51 ohm. At dc 270 ohm would have given 6 dB,
but the source nodes each carry a few tenths of a pF at 2.4 GHz, which bypass Rdeg_low, and 270
ohm stepped only 4.3 dB there. Rdeg_low was sized instead from 2.4 GHz runs of the extracted cell
with the shunt added (scratch copies of the extraction, not kept): 700 ohm stepped 5.50 dB at tt,
800 ohm 5.56 dB, 900 ohm 5.59 dB and 1.2 kohm 5.63 dB with a 120 um switch. Beyond 800 ohm the
step barely grows while the noise and the low step's dc gain keep moving, so Rdeg_low is about
800 ohm, drawn as two parallel strips, one either side of the shunt.

The drawing itself set most of what was left. The first drawing of the shunt stepped 5.31, 5.03 and
5.73 dB at tt, ss_cold and ff_hot, against 9.2 dB on the schematic. The extraction puts 68 fF
between SP and SN, directly across Rdeg_low, mostly between the pair's neighbouring sources, and
a schematic has none of it. Two changes to the pair's wiring cut it to 46 fF (scratch runs on
edited copies of the extracted cell, not kept):
- M5 and M6 alternate in pairs of units instead of singly, so fewer source strips of M5 face one
  of M6. The step rose by 0.52 dB and the main step's G did not move.
- SP's risers stop at their strap and only SN's cross the gap to theirs. Keeping both cost 0.41 dB
  of step. SN now carries 4.6 fF more to VSS than SP.

The drawn cell steps 5.83, 5.55 and 6.25 dB in G at tt, ss_cold and ff_hot
(`signoff sim signoff/tomix_gm.toml gm_g --at low_gain=1`). The schematic reads the step about
3.4 dB high, so the step is judged on the extraction only.

## The switch could not be a tenth of the shunt

The plan gave the switch an on-resistance of a tenth of the shunt path at ss_cold, so that R_on
and its spread stay out of the main step, and also a width of about 120 um. The two do not agree.
The switch's gate is at VDD and its source at the sinks' V_DS, so at ss_cold it has about 0.3 V of
overdrive, and 120 um gives 10.9 ohm, 17.7 % of the 62 ohm shunt. In the low-gain step the off
switch hangs its capacitance on SA and SB, only R_s away from SP and SN, where it bypasses
Rdeg_low at 2.4 GHz like the rest of the source capacitance. Three widths on the extracted core
(`runs/step_sizing.txt`, `make step-sizing`), with the extra fingers' wiring left out and the
shunt not retrimmed, which both favour the wider switch:

| Switch | R_on share at ss_cold | Step in G, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 120 um, drawn | 17.7 % | 5.85 | 5.57 | 6.21 |
| 200 um | 11.4 % | 5.40 | 5.15 | 5.77 |
| 300 um | 7.9 % | 4.84 | 4.60 | 5.21 |

A tenth needs about 230 um, which leaves the step near 5.0 dB at ss_cold before its wiring and
under it at the hot low-supply crossings, so the 5 dB row would fail. We kept the 120 um switch.
Its cost in the main step is small. With the shunt trimmed at tt, the main step's G of the drawn
cell is 8.83 and 9.23 mS at tt and ff_hot as before, and 8.94 instead of 9.02 mS at ss_cold, 0.07
dB lower, where R_on is highest (row gm_g of `signoff/tomix_gm.toml`). The share stays listed in
`signoff/pending` with its best figure.

In the low-gain step the switch's gate sits at VSS while its terminals follow SP and SN, which
cannot swing far enough below ground to turn it on. The power sweep of the low-gain step
compresses smoothly up to +2 dBm with no rise towards the main step's gain (`runs/gain_steps.txt`),
and after a 0 dBm burst the gain is back within 1 dB in 20 ns at every corner
(`runs/overload.txt`).

## Transients in the low-gain step ran three times slower

At ss_cold a conversion run in the low-gain step took 222 s against 89 s in the main step, with
the same 17510 time points and about 54000 iterations. ngspice's statistics put the difference in
the matrix factorization, 120 s against 4 s. With the switch off, SA and SB hang on the shunt
halves alone, and the default sparse solver pivoted far worse on them. Every transient deck that
runs no `.noise` now sets `.options klu`: the same run took 90 s, and the gain, power and LO
feedthrough agreed with the default solver's to six digits in both steps (scratch copies of the
sign-off run folders, not kept). The model's `.noise` decks keep the default solver, which KLU
breaks.

## The release target did nothing

`make release` reported nothing to be done, because `runs/release.txt` was already there and the
rule lists no prerequisites, so the release record would have stayed that of the previous
circuit. The record is now a phony target and runs anew each time.

## Side-by-side layout builds lost the kit's PCells

A clean-clone CI run on commit 51071b1 failed its faults: the build of gm_mirror_width_bias
stopped with "Error opening input file" because `layout/pcells.py` had written no devices. The
kit's PCell library writes each preprocessed module to one fixed name in the temporary folder
and deletes it after loading, so two KLayouts starting together (the two gm faults build side by
side) race on it, and the loser starts without SG13_dev. Sixteen KLayouts started together loaded
SG13_dev 8 times in 16. `pcells.py` then stopped with a SystemExit, which KLayout turns into exit
status 0, so the build read on into a missing file. `layout/kit.py` now gives each KLayout a
temporary folder of its own (16 in 16 loaded, and six `make gds` in six copies side by side all
passed), `pcells.py` raises an error that KLayout reports with status 1, and `kit.pcells` stops
when the devices file is missing.

## The rail split the headroom at the skewed corners

The flipped voltage follower set VQG one PMOS V_SG above QX, and the pair's drain sits one quad
V_GS below VQG, so a process that moves the NMOS and the PMOS apart moves the pair's drain. At
1.08 V and 85 C with bcs passives the pair kept 45.5 mV at sf and the quad 49.0 mV at fs, and with
8 fixed-seed samples at typical passives the quad fell to 22.0 mV at fs and the pair to 38.8 mV
at sf (scratch copy of the previous commit, `review/extracted.toml`, not kept). The five locked
crossings never showed it, because both halves of the stack move together at ss and ff.

VQG must instead be a quad replica's V_GS above the pair-drain reference. That node sits as close
to VDD as VQG does, so nothing can feed it as a current source. Three attempts, each run with the
headroom bench at the three corners, the five crossings and the four skewed corners (scratch
runs, not kept):
- The replica xm12 on QX, with QR one copy of xm6's V_SG below it, fed from an IB_CT mirror.
  The mirror sat in triode 10 to 60 mV below VDD, the replica got a few uA, VQG fell 70 mV and
  the pair kept 0.6 mV at sf with bcs passives.
- The feed as a scaled copy of the pass device xm5, driven from FA. Both sit in triode at a few
  tens of mV, so the copy's current followed every mV between VQG and QT, and the replica carried
  6 to 16 uA instead of 23. The pair at ss with bcs passives kept 33.8 mV and the quad at ff 47 mV.
- A 0.15 V drop (xr7, the follower's current in rppd) between VQG and xm6, so QT sits clear of
  VDD and an IB_CT mirror feeds it, and the same drop taken back at xr8 under QX. This is the
  present circuit.

The third attempt needed four more steps before every margin kept 50 mV. The replica starved
where xm13's current was not a clean half of xm6's, so xm13 and xm14 became half copies of xm6
and xm9, and xm6 and xm13 went to L = 0.26 um against the follower's varying V_DS. At ss with bcs
passives the loop rests on the supply, so xm5 went from 10 to 40 um to raise that ceiling to
1060 mV. With 8 samples at fs the sinks kept 48.1 mV, and xr3 grew 2.5 % to lift CT by 5 mV. The
headroom at the four skewed corners is now 52.0 mV or more for every row (signoff/tomix_skew.toml
and `runs/crossings.txt`), and with 8 samples at sf and fs 50.9 mV or more (`runs/mismatch.txt`).

The skewed corners are held, but the pair at ss with bcs passives, where VQG rests on the supply,
keeps 52.0 mV against 59.1 mV before, and the quad at ff with bcs passives 57.0 against 76.9 mV,
because a quad replica no longer lifts VQG with the slow PMOS at ss. The loop has 74 to 105
degrees of phase margin where it regulates (`runs/vqg_loop.txt`), and the reference branch costs
about 60 uW.

At 1.32 V the drop costs the follower its own headroom. FA sits one xm5 V_SG below the supply,
so at ff_hot xm6 keeps only 46 mV across it, leaves saturation and needs a larger V_SG. VQG then
rests at 1178 mV against 1060 mV before, the quad keeps 122 mV instead of 226 mV, and the
conversion gain at ff_hot reads -0.21 dB against 0.04 dB (release run in `runs/release.txt`). We
tried the drop in the reference instead, across an rppd in xm13's drain with xm6's source back on
VQG (scratch copy, not kept). xm6 stayed saturated at ff_hot and the quad kept 211 mV there, but
with 8 samples the quad fell to 46.3 mV at fs and 47.7 mV at sf. Between samples VQG moved more
than CT itself (1.4 to 1 with a larger xm14), against 0.6 to 1 with the drop in the follower. The drop stays in the follower, whose loop still has 18 dB of
gain and 94 degrees of phase margin at ff_hot.

## The first package check stopped every fault build

The first form of `make environment` required `.venv` in the checkout. signoff builds each
fault in a copy of the project, and a copy made before `.venv` existed stopped with "no Python
environment", so the two mirror-width faults of a scratch faults run errored instead of running.
The check now asks only that the `python3` in use holds the pinned versions of
`requirements.txt`, whichever environment it comes from. The scratch run was discarded, and the
release and CI runs were made with the present check.

## The first drawn termination left every PMOS well floating

The first extraction of tomix_term failed LVS with every PMOS bulk on a net of its own. The kit's
ntap1 PCell stops its Metal1 0.16 um inside its Activ, while a MOS PCell's strips run the full
height, so a riser started at the tap's Activ edge missed the tap's metal. Each riser now starts
from the tap's own Metal1 box. The first DRC of the same cell also failed pSD.b, because
neighbouring PMOS PCells left 0.24 um notches between their own pSD. One pSD band is drawn over
each run of PMOS.

## Wiring on NST slowed the extracted start-up past 200 ns

The first drawn tomix_bias started in 200.9 ns at ss_cold, against 123.5 ns on the schematic. About
65 fF of wiring on NST divided the 24 fF kick of xkick, because NST's trunk crossed five rows and a
15 um Metal2 riser sat on xsen's drain beside its NSRC strips. With the wiring capacitors taken out
of the extracted netlist at ss_cold the start-up took 143.1 ns, and NST's alone was worth 18 ns.
The start-up devices now stand at the left ends of three adjacent rows next to the trunks, NST
takes the lowest track of each channel with an empty track above it, and Via1 and Metal2 cover
only the top 1 um of each strip. NST carries 17 fF and the start-up takes 172.9 ns at ss_cold on
the extraction.

## The bias mirrors were not in whole fingers

Drawing the output mirrors of tomix_bias in one interdigitated row showed that xps, xogm, xolo
and xosf had fingers of 2.5, 2.5, 2.0 and 3.0 um, so IB_LO ran 1.4 % above and IB_SF 1.0 % below
their written ratios. All five PS mirrors now have 1 um fingers (5, 3, 20, 34 and 48), and xns and
xoct moved to 2.4 um fingers to keep IB_CT. IB_LO fell 1.3 % and IB_SF rose 1.0 % to 1.700 and
2.401 times IB_GM at tt, and IB_GM and IB_CT stayed within 0.2 %. The follower sinks of
tomix_ifbuf had the same fault against their mirror input (5 against 6 um fingers, a 1:5 ratio
about 3 % low) and now share its 6 um finger. R1 and R_B are drawn as serpentines and written as
their strips in series, 6 x 9.77 um and 2 x 10.86 um, so each totals the resistance of its former
single strip (30.61 and 11.31 kohm at tt) with the rppd heads counted.

## Seven extracted cells would have doubled every run

With all seven cells drawn, Magic's netlists hold 729 MOS fingers and the conversion bench took
173 s at tt, against about 90 s with three cells. The design review (Review of the plan to draw
the other blocks) put CI at about 40 minutes on such netlists.
Magic's netlist also gives every finger the outer fringe of a stand-alone transistor, which the
kit's card gives once to a device with ng fingers, and on seven cells it reads the conversion gain
0.34 to 0.63 dB lower than the drawn devices as the card describes them (`runs/merged.txt`). The
layout scripts now list the PCells of every MOS, and the benches simulate Magic's netlist with the
fingers of each PCell joined into one instance, 385 instances in all. The conversion run at tt
takes 92 s.

Two traps came with it. A cell configuration that names its merged netlist cannot extract before
that netlist exists, so the merge extracts through a configuration of its own without it
(`layout/extract.toml`). And the extraction stops on a layout that does not match its schematic,
so the quad's planted gate swap is built with `make gds` alone and left to the lvs check, while
the circuit faults rebuild their own cell with `make merged DRAWN=CELL`.

## The faults took 18 minutes on seven drawn blocks

The first CI run with all seven blocks drawn took 34 min 16 s on 8 cores (commit b22f2fd), against
the 30-minute bar. Its rows took 910 s and its faults 1079 s. signoff gives each of the five fault
entries a share of the cores, so each runs its corners one after another, and the three entries
aimed at model rows each ran the model bench three times in turn, about 6 minutes a corner with
its eight block decks in sequence. The decks of one corner are independent, so the model bench
now runs them four at a time, longest first, one ngspice thread each. A model run at tt went from
about 6 minutes to 136 s of wall time for the same 390 s of CPU, with the same figures.

## The quad's mismatch margin at fs fell with the drawn blocks

With all seven blocks drawn, one of the eight fixed-seed samples at fs, 1.08 V and 85 C with
typical passives leaves the quad 48.5 mV at the LO crossing (`runs/mismatch.txt`), against 51.6
mV for the same seeds when the rail and the bias were still simulated from their schematics. The
nominal skewed crossings keep 81.1 mV or more and every locked row is met. The spread of the
quad's margin at fs grew from 22 to 30 mV (one sigma over the samples). We have not yet traced
the cause or tried a fix, so the sample is listed in `signoff/pending` with its figure.
