# tomix datasheet

tomix is a 2.4 GHz to 100 MHz down-conversion mixer hard macro on IHP SG13G2 for the receive path of a duty-cycled low-power radio. It is a double-balanced Gilbert mixer on lv NMOS, rppd and cap_cmim. It runs from one 1.2 V supply, draws 8.5 mW, and reaches its final gain within 90 ns of EN rising with 10 pF of RF coupling per side.

Its transconductor keeps the ac and dc paths apart. The pair M5/M6 has no shared tail: the two sources are joined only by Rdeg, and each source has its own NMOS sink of about 1 mA, so the bias current and the headroom do not depend on Rdeg. The topology follows "A low-power down-conversion Gilbert mixer built on a differential transconductor whose ac and dc current paths are isolated" (Majlesi Journal of Telecommunication Devices, vol. 4, no. 4, 2015), section 2.

## Block diagram

```
 LOP/LON --C-- lobuf (CML, rppd loads) --C--+  quad gates biased at VQG
                                            |
 RFP/RFN --+-- gm: M5/M6, Rdeg_low || switched shunt, sinks M7/M8 --> quad M1-M4 --> load 2x350R --C--> ifbuf (NMOS SF) --> IFP/IFN
           |                 ^ GS
          term: 2x50R rppd, centre tap CT, quad-gate rail VQG from a quad replica and a follower
 EN, GAIN - bias: beta multiplier, start-up, power-down switches, GAIN inverters
```

GAIN selects the main step (high) or the low-gain step (low). Rdeg_low joins the pair's sources in
both steps, and in the main step a shunt of R_s, a switch and R_s lies across it. Opening the
switch lowers the conversion gain by about 6 dB and raises IIP3 and P1dB for strong signals, while
the bias and every headroom margin stay where they are, because no dc flows through either path.

Every block is drawn. The blocks are simulated from their extraction, joined by the top level's estimated wire loads until the macro itself is drawn.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | ground, and the substrate of every drawn cell |
| EN | input | enable, 1.2 V CMOS, high to run, low for power-down |
| GAIN | input | gain step, 1.2 V CMOS, high for the main step, low for the low-gain step |
| RFP, RFN | input | RF, 100 ohm differential, biased on chip at the centre tap. Needs ac coupling of at most 10 pF per side, the value in every testbench. The centre-tap driver charges these capacitors from VSS at every wake-up, so a larger capacitor, such as a common 100 pF dc block, lengthens the wake-up |
| LOP, LON | input | LO, ac-coupled on chip, 0 dBm from 50 ohm per side |
| IFP, IFN | output | IF, source followers, for 1 kohm in parallel with 0.5 pF differential |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| RF frequency | | 2.4 | | GHz |
| LO frequency, LO above RF | | 2.5 | | GHz |
| LO power, 50 ohm per side | | 0 | | dBm |
| IF frequency | | 100 | | MHz |
| IF load, differential | | 1 kohm, 0.5 pF | | |

The three sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs resistors and capacitors) and ff_hot (ff, 1.32 V, 85 C, bcs resistors and capacitors). The saturation margins of sinks, pair and quad are also held at the five hot low-supply crossings, all at 1.08 V and 85 C: the tt process, ss with wcs and with bcs passives, and ff with bcs and with wcs passives. They are held as well at the four skewed crossings, where the NMOS and PMOS corners part: sf and fs at 1.08 V and 85 C, each with bcs and with wcs passives.

## Electrical characteristics

Minimum, typical and maximum are the least, the tt and the largest of the three corners, unless the row names fewer. The source column says where each figure comes from:

- extracted: transistors, with all seven blocks from their Magic extraction (the fingers of each drawn PCell joined into one instance, `runs/merged.txt`), from the release runs `signoff run signoff/tomix.toml --release`, `signoff run signoff/tomix_crossings.toml --release` and `signoff run signoff/tomix_skew.toml --release` of 2026-12-26 on commit 05eda78 (`runs/release.txt`), which met every row;
- model: the model bench of that same run, fitted at each corner from extracted block runs (`doc/model.md`);
- schematic: every block from its schematic (`runs/schematic.txt`).

Main step (GAIN high), on which every row of the specification is judged:

| Parameter | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Voltage conversion gain, input pins to IF load | at least -2 | -0.03 | 0.94 | 2.22 | dB | extracted |
| Conversion gain, 8 mismatch samples at tt | at least -2 | 0.70 | | 1.14 | dB | extracted |
| IIP3, two tones at 2.40 and 2.42 GHz, -24 dBm each | at least -6 (stretch -2) | | 1.48 | | dBm | extracted, tt only |
| IIP3 | at least -6 | 0.80 | 1.87 | 2.76 | dBm | model |
| Input P1dB | at least -17 | -8.79 | -7.67 | -6.78 | dBm | model |
| SSB noise figure, estimate from block .noise | at most 22 | 14.2 | 15.9 | 17.1 | dB | model |
| Model gain against the whole-chain transient | at most 0.5 | 0.24 | 0.24 | 0.25 | dB | model and extracted |
| Wake-up, EN to gain within 1 dB of final, 10 pF RF coupling per side | at most 200 | 50 | 60 | 90 | ns | extracted |
| Reference start-up, EN step and supply ramp | at most 200 | 128.5 | 148.3 | 172.9 | ns | extracted |
| Power-down supply current | at most 2 | | | 0.54 | uA | extracted, ff_hot only |
| Active power | at most 10.5 | | 8.48 | | mW | extracted, tt only |
| LO feedthrough at the IF output, worst of 8 samples | at most -40 (stretch) | | -62.8 | | dBm | extracted, tt |
| LO feedthrough, sinks' 3-sigma imbalance | | -61.5 | -60.9 | -59.1 | dBm | model |
| Saturation margin of the sinks, corners and crossings, both steps | at least 50 | 60.4 | 82.0 | 108.1 | mV | extracted |
| Saturation margin of the pair, corners and crossings, both steps | at least 50 | 52.4 | 121.6 | 213.3 | mV | extracted |
| Saturation margin of the quad at the LO crossing, corners and crossings, both steps | at least 50 | 58.0 | 220.3 | 220.3 | mV | extracted |

Low-gain step (GAIN low). Its limits are the project's own: each input-referred limit is the specification's main-step limit moved by the nominal 6 dB step.

| Parameter | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Voltage conversion gain, input pins to IF load | | -6.49 | -5.19 | -3.67 | dB | extracted |
| Gain step, main step less low-gain step | 5 to 7 | 5.89 | 6.13 | 6.45 | dB | extracted |
| Gain step at eight crossings of supply, temperature and passives | | 5.53 | | 6.57 | dB | extracted (`runs/crossings.txt`) |
| IIP3, two tones at 2.40 and 2.42 GHz, -18 dBm each | at least 0 | | 6.89 | | dBm | extracted, tt only |
| IIP3 | at least 0 | 6.14 | 7.87 | 9.53 | dBm | model |
| Input P1dB | at least -11 | -3.05 | -1.34 | 0.29 | dBm | model |
| SSB noise figure, estimate from block .noise | at most 28 | 20.0 | 21.9 | 23.5 | dB | model |
| Model gain against the whole-chain transient | at most 0.5 | 0.10 | 0.14 | 0.17 | dB | model and extracted |
| Settling after a GAIN edge either way, to within 0.5 dB | at most 50 | 20 | 20 | 20 | ns | extracted |
| Sink current against the main step | at most 1 | | | 2e-5 | % | extracted |
| Power-down supply current | at most 2 | | | 0.51 | uA | extracted, ff_hot only |
| Gain back within 1 dB after a 100 ns burst of 0 dBm, both steps | | 20 | 20 | 20 | ns | extracted (`runs/overload.txt`) |

The saturation margins at the five hot low-supply crossings, from `signoff/tomix_crossings.toml`, and at the four skewed ones, from `signoff/tomix_skew.toml`:

| Margin (mV) | tt | ss, wcs passives | ss, bcs passives | ff, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| Sinks | 67.7 | 60.5 | 60.4 | 76.1 | 71.7 |
| Pair | 84.7 | 81.1 | 52.4 | 90.5 | 106.3 |
| Quad at the LO crossing | 86.7 | 120.6 | 107.7 | 58.0 | 85.2 |

| Margin (mV) | sf, bcs passives | sf, wcs passives | fs, bcs passives | fs, wcs passives |
|---|---|---|---|---|
| Sinks | 69.4 | 67.5 | 68.2 | 64.1 |
| Pair | 64.3 | 90.1 | 79.8 | 93.2 |
| Quad at the LO crossing | 77.6 | 95.8 | 81.1 | 111.6 |

The least conversion gain over the nine crossings on the extracted blocks is -1.10 dB, at ff with wcs passives (`runs/crossings.txt`).

The IIP3 and P1dB of the model are held against the transistors in `runs/model_iip3.txt` and `runs/model_p1db.txt` (`make model-records`), with a stated tolerance of 1 dB:

| Step | Corner | IIP3, model | IIP3, two-tone | P1dB, model | P1dB, power sweep |
|---|---|---|---|---|---|
| main | tt | 1.87 | 1.48 | -7.67 | -7.40 |
| main | ss_cold | 0.80 | 0.06 | -8.79 | -8.64 |
| main | ff_hot | 2.76 | 2.55 | -6.78 | -6.56 |
| low-gain | tt | 7.87 | 6.89 | -1.34 | -1.44 |
| low-gain | ss_cold | 6.14 | 5.27 | -3.05 | -2.95 |
| low-gain | ff_hot | 9.53 | 8.59 | 0.29 | -0.08 |

The low-gain step's records are `runs/model_iip3_low.txt` and `runs/model_p1db_low.txt`, with two tones of -18 dBm each. The model's IIP3 is 0.2 to 0.8 dB optimistic in the main step and 0.86 to 0.98 dB in the low-gain step, close to the tolerance, and its gain 0.1 to 0.25 dB, for the reasons given in the model's equations under Limits (`doc/model.md`).

The noise figure is an estimate. ngspice has no periodic noise analysis, so the model folds the transconductor's `.noise` at both sidebands of the first, third and fifth LO harmonics with square-wave weights, and counts the quad's noise at its crossing for the share of the LO period that it spends there.

## Curves

Conversion gain against input power in both steps, extracted blocks at tt, from the stepped power sweeps of the model records (`runs/gain_steps.txt`, `make sweeps`). The dashed lines mark each step's P1dB, -7.40 and -1.44 dBm.

![gain against input power in both steps](gain_steps.png)

Gain and IM3 against input power, model at tt (`runs/dynamic_range.txt`). Over 1 MHz the noise floor is -98.1 dBm at the input, so the dynamic range to P1dB is 90.4 dB and the spurious-free range 66.7 dB.

![gain and IM3 against input power](dynamic_range.png)

Gain, IIP3 and SSB noise figure over temperature at 1.08, 1.2 and 1.32 V, model at the tt process (`runs/temperature.txt`, `make sweeps`).

![over temperature and supply](temperature.png)

Loss of small-signal gain beside a blocker 20 to 100 MHz from the RF, model at tt (`runs/blocker.txt`). A -10 dBm blocker costs 1.19 dB at every offset. The transconductor sees the blocker before any filtering and sets the loss, so the curves lie on each other.

![blocker desensitisation](blocker.png)

## Layout

Every block is a drawn cell with a ptap ring. The benches simulate each from Magic's extraction with the fingers of every drawn PCell joined into one instance (`runs/merged.txt`).

| Cell | Arrangement | Area (um2) |
|---|---|---|
| tomix_bias | xn1 amid the eight single-finger units of xn2 and the four of xn3, with dummies; the PB mirrors interdigitated in finger pairs; xps, xpns and the output mirrors in one interdigitated row; R1 and R_B as serpentines of equal strips | 13388 |
| tomix_term | R1 and R2 as interleaved strips about the centre tap with a dummy at each end; the CT driver and its replica in split halves; the rail's xm6 and xm13 each in a well of its own | 13120 |
| tomix_gm | M5/M6 interdigitated two units at a time with a dummy at each end; the shunt R_s, M11, R_s centred between the source straps with a strip of Rdeg_low mirrored either side; M7/M8 interdigitated with M9 in the middle and dummies | 4481 |
| tomix_quad | each switch in two halves, M1 M2 M3 M4 over M4 M3 M2 M1 (common centroid) | 340 |
| tomix_load | each load in strips interleaved A B A B, a dummy strip at each end, the IF shunt beside | 605 |
| tomix_lobuf | M1 and M2 interdigitated with dummies, R3 and R4 interleaved strips, coupling caps and bias resistors mirrored | 7487 |
| tomix_ifbuf | the followers interdigitated; the sinks and their mirror input in one row with the input in the middle; coupling caps mirrored | 6239 |

![tomix_bias](tomix_bias_layout.png)
![tomix_term](tomix_term_layout.png)
![tomix_gm](tomix_gm_layout.png)
![tomix_quad](tomix_quad_layout.png)
![tomix_load](tomix_load_layout.png)
![tomix_lobuf](tomix_lobuf_layout.png)
![tomix_ifbuf](tomix_ifbuf_layout.png)

## Unmet and listed

- A 30 mV step of CT moves the sink current by 1.7 to 2.5 %, against the design review's 1 % (`runs/ct_step.txt`).
- The noise figure is an estimate from block `.noise`, not a simulation of noise in a switching circuit.
- The mirror-width slip, one of the planted faults that test the model, leaves the transconductor compressing above the P1dB limit, so its entry aimed at p1db is not caught. It is listed in `signoff/pending`, and a second entry of the same slip, aimed at the model's sink-current row, is caught.
- The gain-step switch's on-resistance is 17.7 % of the shunt path at ss_cold, against the tenth that the plan set to keep it out of the main step. A switch wide enough for a tenth leaves the gain step under 5 dB (`runs/step_sizing.txt`), so the 120 um switch stays, and the share is listed in `signoff/pending`. Its cost in the main step is 0.07 dB of G at ss_cold.
- The gain step reads about 3 dB high on the schematic, so it is judged on the extraction only.
- The slipped QX follower, the other planted fault in a circuit, leaves the pair saturated, so its entry aimed at the model's gain row is not caught. It is listed in `signoff/pending`, and a second entry of the same slip, aimed at the pair's margin, is caught.
- Of 8 fixed-seed mismatch samples at fs, 1.08 V and 85 C, one leaves the quad 48.5 mV at the LO crossing, under the 50 mV that the headroom rows hold at the nominal crossings (`runs/mismatch.txt`). It is listed in `signoff/pending`.
- The limits of the LO buffer's and the IF followers' own rows were derived while the core was simulated from Magic's finger-by-finger netlists, which read the chain's gain lower, so they are stricter than the chain now needs.
