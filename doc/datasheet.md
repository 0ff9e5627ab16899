# tomix datasheet

tomix is a 2.4 GHz to 100 MHz down-conversion mixer hard macro on IHP SG13G2 for the receive path of a duty-cycled low-power radio. It is a double-balanced Gilbert mixer on lv NMOS, rppd and cap_cmim. It runs from one 1.2 V supply, draws 8.3 mW, and reaches its final gain within 60 ns of EN rising.

Its transconductor keeps the ac and dc paths apart. The pair M5/M6 has no shared tail: the two sources are joined only by Rdeg, and each source has its own NMOS sink of about 1 mA, so the bias current and the headroom do not depend on Rdeg. The topology follows "A low-power down-conversion Gilbert mixer built on a differential transconductor whose ac and dc current paths are isolated" (Majlesi Journal of Telecommunication Devices, vol. 4, no. 4, 2015), section 2.

## Block diagram

```
 LOP/LON --C-- lobuf (CML, rppd loads) --C--+  quad gates biased at VQG
                                            |
 RFP/RFN --+-- gm: M5/M6, Rdeg_low || switched shunt, sinks M7/M8 --> quad M1-M4 --> load 2x350R --C--> ifbuf (NMOS SF) --> IFP/IFN
           |                 ^ GS
          term: 2x50R rppd, centre tap CT, quad-gate rail VQG from a flipped voltage follower
 EN, GAIN - bias: beta multiplier, start-up, power-down switches, GAIN inverters
```

GAIN selects the main step (high) or the low-gain step (low). Rdeg_low joins the pair's sources in
both steps, and in the main step a shunt of R_s, a switch and R_s lies across it. Opening the
switch lowers the conversion gain by about 6 dB and raises IIP3 and P1dB for strong signals, while
the bias and every headroom margin stay where they are, because no dc flows through either path.

The transconductor, the quad and the loads are drawn. The bias, termination, LO buffer and IF followers are simulated from their schematics with the top level's estimated wire loads.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | ground, and the substrate of every drawn cell |
| EN | input | enable, 1.2 V CMOS, high to run, low for power-down |
| GAIN | input | gain step, 1.2 V CMOS, high for the main step, low for the low-gain step |
| RFP, RFN | input | RF, 100 ohm differential, biased on chip at the centre tap; ac coupling is needed (10 pF per side in every testbench) |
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

The three sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs resistors and capacitors) and ff_hot (ff, 1.32 V, 85 C, bcs resistors and capacitors). The saturation margins of sinks, pair and quad are also held at the five hot low-supply crossings, all at 1.08 V and 85 C: the tt process, ss with wcs and with bcs passives, and ff with bcs and with wcs passives.

## Electrical characteristics

Minimum, typical and maximum are the least, the tt and the largest of the three corners, unless the row names fewer. The source column says where each figure comes from:

- extracted: transistors, with tomix_gm, tomix_quad and tomix_load from their extraction, from the release runs `signoff run signoff/tomix.toml --release` and `signoff run signoff/tomix_crossings.toml --release` of 2026-12-25 (`runs/release.txt`), which met every row;
- model: the model bench of that same run, fitted at each corner from extracted block runs (`doc/model.md`);
- schematic: every block from its schematic (`runs/schematic.txt`).

| Parameter | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Voltage conversion gain, input pins to IF load | at least -2 | 0.02 | 0.78 | 2.15 | dB | extracted |
| Conversion gain, 8 mismatch samples at tt | at least -2 | 0.47 | | 1.03 | dB | extracted |
| IIP3, two tones at 2.40 and 2.42 GHz, -24 dBm each | at least -6 (stretch -2) | | 1.33 | | dBm | extracted, tt only |
| IIP3 | at least -6 | 0.74 | 1.91 | 3.13 | dBm | model |
| Input P1dB | at least -17 | -8.88 | -7.66 | -6.41 | dBm | model |
| SSB noise figure, estimate from block .noise | at most 22 | 14.2 | 16.0 | 17.3 | dB | model |
| Model gain against the whole-chain transient | at most 0.5 | 0.22 | 0.26 | 0.29 | dB | model and extracted |
| Wake-up, EN to gain within 1 dB of final | at most 200 | 40 | 40 | 60 | ns | extracted |
| Reference start-up, EN step and supply ramp | at most 200 | 119.5 | 123.5 | 126.5 | ns | schematic (tomix_bias is not drawn) |
| Power-down supply current | at most 2 | | | 0.52 | uA | extracted, ff_hot only |
| Active power | at most 10.5 | | 8.33 | | mW | extracted, tt only |
| LO feedthrough at the IF output, worst of 8 samples | at most -40 (stretch) | | -65.6 | | dBm | extracted, tt |
| LO feedthrough, sinks' 3-sigma imbalance | | -61.3 | -60.7 | -59.0 | dBm | model, the model bench of `runs/model_iip3.txt` |
| Saturation margin of the sinks, corners and crossings | at least 50 | 56.7 | 78.2 | 96.6 | mV | extracted |
| Saturation margin of the pair, corners and crossings | at least 50 | 59.1 | 123.3 | 123.8 | mV | extracted |
| Saturation margin of the quad at the LO crossing, corners and crossings | at least 50 | 76.9 | 223.8 | 227.4 | mV | extracted |

The saturation margins at the five hot low-supply crossings, from `signoff/tomix_crossings.toml`:

| Margin (mV) | tt | ss, wcs passives | ss, bcs passives | ff, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| Sinks | 63.7 | 56.7 | 57.3 | 71.0 | 65.2 |
| Pair | 88.4 | 89.7 | 59.1 | 78.3 | 84.6 |
| Quad at the LO crossing | 89.3 | 118.9 | 105.5 | 76.9 | 117.3 |

The IIP3 and P1dB of the model are held against the transistors in `runs/model_iip3.txt` and `runs/model_p1db.txt` (`make model-records`), with a stated tolerance of 1 dB:

| Corner | IIP3, model | IIP3, two-tone | P1dB, model | P1dB, power sweep |
|---|---|---|---|---|
| tt | 1.91 | 1.33 | -7.66 | -7.50 |
| ss_cold | 0.74 | -0.18 | -8.88 | -8.82 |
| ff_hot | 3.13 | 2.71 | -6.41 | -6.28 |

The model's IIP3 is 0.4 to 0.9 dB optimistic, and its gain 0.2 to 0.3 dB, for the reasons given in the model's equations under Limits (`doc/model.md`).

The noise figure is an estimate. ngspice has no periodic noise analysis, so the model folds the transconductor's `.noise` at both sidebands of the first, third and fifth LO harmonics with square-wave weights, and counts the quad's noise at its crossing for the share of the LO period that it spends there.

## Curves

Gain and IM3 against input power, model at tt (`runs/dynamic_range.txt`). Over 1 MHz the noise floor is -98.0 dBm at the input, so the dynamic range to P1dB is 90.3 dB and the spurious-free range 66.6 dB.

![gain and IM3 against input power](dynamic_range.png)

Gain, IIP3 and SSB noise figure over temperature at 1.08, 1.2 and 1.32 V, model at the tt process (`runs/temperature.txt`, `make sweeps`).

![over temperature and supply](temperature.png)

Loss of small-signal gain beside a blocker 20 to 100 MHz from the RF, model at tt (`runs/blocker.txt`). A -10 dBm blocker costs 1.19 dB at every offset. The transconductor sees the blocker before any filtering and sets the loss, so the curves lie on each other.

![blocker desensitisation](blocker.png)

## Layout

| Cell | Arrangement | Area (um2) |
|---|---|---|
| tomix_gm | M5/M6 interdigitated two units at a time with a dummy at each end; the shunt R_s, M11, R_s centred between the source straps with a strip of Rdeg_low mirrored either side; M7/M8 interdigitated with M9 in the middle and dummies | 4481 |
| tomix_quad | each switch in two halves, M1 M2 M3 M4 over M4 M3 M2 M1 (common centroid) | 340 |
| tomix_load | each load in strips interleaved A B A B, a dummy strip at each end, the IF shunt beside | 605 |

![tomix_gm](tomix_gm_layout.png)
![tomix_quad](tomix_quad_layout.png)
![tomix_load](tomix_load_layout.png)

## Unmet and listed

- A 30 mV step of CT moves the sink current by 1.7 to 2.5 %, against the design review's 1 % (`runs/ct_step.txt`).
- The noise figure is an estimate from block `.noise`, not a simulation of noise in a switching circuit.
- The mirror-width slip, one of the planted faults that test the model, leaves the transconductor compressing above the P1dB limit, so its entry aimed at p1db is not caught. It is listed in `signoff/pending`, and a second entry of the same slip, aimed at the model's sink-current row, is caught.
- The switched Rdeg for a second gain step, which the specification names as later work, is not built.
