# tomix model

The model describes tomix as three memoryless stages in cascade, each fitted at one corner from a short simulation of its block with the rest of the mixer around it. The drawn cells are simulated from their extraction and the others from the schematic, at the corner that sign-off sets. The code is `tomix/model.py` (the equations below) and `tomix/fit.py` (the block runs and fits). The model bench runs both and prints `cg_db`, `iip3_dbm`, `p1db_dbm`, `nf_ssb_db`, `lo_ft_dbm` and `cg_error_db` for the main step, and the same figures of the low-gain step with `_low` in their names (below).

## Stages

Each stage maps the amplitude of its input to that of its output by an odd polynomial,

    y = a1 x + a3 x^3 + a5 x^5

and a sinusoid of amplitude A comes out with the fundamental gain

    g(A) = a1 + (3/4) a3 A^2 + (5/8) a5 A^4

| Stage | Input | Output | Block run (deck) | Fit |
|---|---|---|---|---|
| transconductor | differential voltage at RFP/RFN | differential current into DP/DN | `model/gm.sp`: dc sweep of the pins over +/-0.3 V with the quad at its LO crossing holding the drains; ac from 2.4 to 12.6 GHz | a1, a3, a5 over +/-0.15 V, then scaled so that a1 is G at 2.4 GHz; clipped at twice the sink current (class A) |
| quad | RF current at DP/DN | IF current out of the loads | `model/quad.sp`: transient with the LO at 0 dBm through the LO buffer and RF current steps of 5 to 110 % of the sink current per side | g(A) at four amplitudes, least squares for a1, a3, a5 |
| IF path | IF current into load and followers | IF voltage on 1 kohm and 0.5 pF | `model/ifpath.sp`: ac from 5 to 300 MHz and transients at 100 MHz of 0.1 to 1.5 mA | g(A) at four amplitudes |

The dc sweep gives the transconductor's shape and the ac run its gain at 2.4 GHz, because the pair's output capacitance takes part of the current at RF. The IF path is ac-coupled, so its compression comes from 100 MHz transients rather than a dc sweep. Its gain is taken over the current that the load and followers receive, because at the crossing the quad shunts the loads and when it switches it does not.

A fit fails the bench when it misses any of its points by more than 0.1 % of full scale (the dc sweep) or 1 % of the gain (the amplitude steps), and a stage refuses an amplitude more than 5 % beyond the largest one it was fitted to.

## Conversion gain

    CG = G(2.4 GHz) x c1 x Z_IF(100 MHz)

with G the transconductor's a1, c1 the quad's a1 and Z_IF the IF path's a1. The bench also runs the whole mixer from the same netlist at -30 dBm and prints the difference as `cg_error_db`. It reads the same three stages inside that run from the ammeters between the blocks (`chain_g_ms`, `chain_quad_gain`, `chain_z_if_ohm`), so any error can be placed in a stage.

## IIP3

The third-order term of the chain, relative to its gain, adds each stage's a3/a1 times the square of the gain ahead of it:

    r3 = a3,gm/a1,gm + G^2 a3,q/a1,q + (G c1)^2 a3,IF/a1,IF

    A_IP3 = sqrt(4 / (3 |r3|))

A_IP3 is the differential amplitude on the pins. It is turned into the available power of the 100 ohm source through H_in, the pins' voltage over the source's open-circuit voltage at 2.4 GHz, from the same ac run:

    P = (A / H_in)^2 / (8 x 100 ohm)

## P1dB

The fundamental passes from stage to stage, each stage acting on the amplitude that the one before delivers, and P1dB is the available power at which the chain's gain is 1 dB below CG. The transconductor's clip enters here. The search climbs in 1 dB steps from -40 dBm, shortens its step near the end of a stage's fitted range, and then bisects, so no stage is driven past that range before the chain compresses. For a pure cubic P1dB lies 9.64 dB below IIP3.

## Blockers

A weak signal beside a blocker of amplitude B sees each stage's slope averaged over the blocker's period, which for a cubic is a1 + (3/2) a3 B^2. The blocker reaches the IF path at its own IF, 100 MHz minus or plus its offset, scaled by the IF path's response there against 100 MHz. The worse of the two sides is taken.

## SSB noise figure

ngspice has no periodic noise analysis, so the noise figure is an estimate from block `.noise` runs:

- the transconductor's output noise current at DP/DN, S_gm(f), with the quad at its crossing, at both sidebands of the first, third and fifth LO harmonic (2.4, 2.6, 7.4, 7.6, 12.4 and 12.6 GHz);
- the source's noise at the same points, S_src(f) = 4 k T0 (100 ohm) |Y(f)|^2, with Y the output current over the source's open-circuit voltage and T0 = 290 K;
- the noise at the IF output at 100 MHz with the quad held at its crossing, split by block from each device's share, which must add up to the output's within 1 %: load and followers count in full, while the quad and all that reaches the output through it count for the share of the LO period spent near the crossing.

A square LO converts the band at the k-th harmonic with 1/k of the fundamental's gain, so

    N_out = (c1 Z_IF)^2 sum over k = 1, 3, 5 of (1/k)^2 [S_gm + S_src](k f_LO -/+ f_IF) + s N_crossing + N_IF

    F = N_out / ((c1 Z_IF)^2 S_src(2.4 GHz))

The share s is the part of a sinusoidal LO of amplitude V_LO (at the quad's gates, from the quad run) spent within V_sw of the crossing, s = (2/pi) asin(V_sw / V_LO). V_sw is the tail current over the steering slope at the crossing, from a dc sweep of a second quad fed at DP alone. The 1/k weights and the share make the figure an estimate, not a simulation of noise.

## LO feedthrough

The quad run's last step repeats the first with a 20 uA dc imbalance between DP and DN, and the change of the 2.5 GHz tone at the IF output gives the sensitivity. The model adds, in the worst case, the balanced residue and the sensitivity times the sinks' 3-sigma imbalance from the kit's mismatch model (sigma of V_T 3.9 mV um / sqrt(WL), of mobility 0.5 % / sqrt(WL)), taking gm/ID at its weak-inversion ceiling of 30 /V. The quad's own offsets are not included.

## Low-gain step

GAIN low opens the shunt across Rdeg_low, and nothing else in the mixer moves. The low-gain step therefore keeps the quad and IF-path stages of the main step and refits the transconductor alone, from runs of its own with the quad at its LO crossing:

| Run (deck) | What it gives |
|---|---|
| `model/gm.sp` run with `low_gain=1` as `gm_low.sp`: dc sweep of the pins over +/-0.6 V, ac from 2.4 to 12.6 GHz, `.noise` | G and H_in at 2.4 GHz, S_gm and S_src at the LO harmonics' sidebands, and the dc slope over +/-0.3 V for comparison |
| `model/gm_tones_low.sp`: two tones at 2.40 and 2.44 GHz of -18 dBm each, 25 ns | a3/a1 |
| `model/gm_steps_low.sp`: ten steps at 2.4 GHz, 3.75 ns each, 5 to 140 % of 2I/G on the pins | g(A) up to past the 1 dB point |
| `model/chain.sp` run with `low_gain=1` as `chain_low.sp` | the whole mixer's gain in this step |

The source nodes carry a few tenths of a pF, which bypass Rdeg_low at 2.4 GHz. On the extracted blocks at tt, G is 4.29 mS and the dc slope 2.27 mS (model bench of the release run in `runs/release.txt`), so no figure of this step comes from a dc sweep.

The conversion gain is the main step's product with this step's transconductance,

    CG_low = G_low x c1 x Z_IF

and the bench holds it against `chain_low` as `cg_error_low_db`.

For IIP3 the two-tone run gives the transconductor's third-order term. With tone amplitudes A1 and A2 on the pins, output currents I(f1) and I(f2) and the product I(2f1 - f2),

    |a3/a1| = (4/3) |I(2f1 - f2)| / (|I(f1)| A1 A2)

and likewise on the other side, the worse of the two counting. The sign of a3/a1 is that of Re[I(2f1 - f2) conj(I(f1))^2 I(f2)], which a memoryless cubic makes a3 a1^3 times a positive number, and a product within 20 degrees of quadrature gives no figure. The cascade is then the main step's, with a1 = G_low. We use two tones because this step compresses mostly through orders above the third, near the class-A clip. In scratch runs on the schematic at tt (not kept) the stepped run's a3 put the transconductor's IIP3 anywhere from 12 to 18 dBm with the steps fitted, the dc sweep's a3 at 23 dBm, and two tones at 12.4 dBm. The tones lie 40 MHz apart rather than the two-tone bench's 20 MHz, so that 25 ns hold whole periods, and in those runs the two spacings agreed within 0.1 dB.

The steps follow 2I/G, the pin amplitude at which a linear transconductor would deliver twice the sink current, which the deck takes from its operating point and a 2.4 GHz ac point before the transient. Each step is read over its last 2.5 ns, and g(A) is fitted with a1, a3, a5 and a7 up to the first step more than 1.5 dB down. P1dB is then searched as in the main step. The quad has been fitted only up to its run's top step, so the transconductor's output at the 1 dB point must not exceed it, without the 5 % that a stage otherwise allows. The bench prints both, `p1db_gm_low_ma` and `quad_top_ma` (1.56 and 1.76 mA at tt on the extracted blocks, release run).

The noise figure is the main step's equation with this step's S_gm, S_src and G. The crossing and IF-path terms are the main step's, because at the crossing a differential current at DP/DN splits equally between the loads and never reaches the IF output. A scratch `.noise` of the IF path in both steps gave the same output noise, the transconductor's share being below 1e-39 V^2/Hz against 1.1e-17 V^2/Hz from the quad.

| Figure | Runs it needs |
|---|---|
| `cg_low_db`, `nf_ssb_low_db` | gm_low |
| `iip3_low_dbm` | gm_low, gm_tones_low |
| `p1db_low_dbm` | gm_steps_low |
| `cg_error_low_db` | gm_low, chain_low |

A figure of this step that can't be computed, because a run it needs failed, a fit missed or the P1dB search left its fitted range, is left out with its reason on stderr, and its row fails for want of a figure. The main step's figures are printed whatever the low step does, and the bench exits 0 once all of them are. The bench also prints `g_low_ms`, `g_dc_low_ms` and `chain_cg_low_db`.

## Operating-point check

The bias has a zero-current solution. Every block run of either step prints the sink current of its operating point, and the bench prints as `sink_ua` the one farthest from 1 mA, which the row `model_bias` holds within 700 to 1300 uA. A bias off its working value stops no other figure. A main-step run that prints no sink current fails the bench, and a low-step run that prints none loses only the figures that need it.

## Limits

- The stages are memoryless. The transconductor's third-order term comes from a dc sweep, which leaves out the pair's nonlinear capacitances and the swing of DP during commutation, and the model's IIP3 reads 0.21 to 0.73 dB above the two-tone (`runs/model_iip3.txt`).
- In the low-gain step the transconductor's a3 comes from two tones, but the quad's and the IF path's come from single-tone fits, and the model's IIP3 reads high there too. On the extracted blocks it is 0.86 to 0.98 dB above the two-tone at -18 dBm per tone at the three corners (`runs/model_iip3_low.txt`), close to the stated 1 dB, and its P1dB within 0.38 dB of the stepped sweep (`runs/model_p1db_low.txt`).
- G comes from an ac run with the quad at its crossing, where DP has its lowest impedance. The model's gain reads 0.24 to 0.25 dB above the whole mixer's at the three corners, and 0.10 to 0.17 dB above it in the low-gain step (release run in `runs/release.txt`).
- A pair that is in triode only near the crossing reads far lower in the transconductor run than in the switching mixer. The gain check then fails, as the fault in the quad-gate rail's reference shows.
- The noise figure's harmonic weights are those of a square LO, and the quad's switching noise is a share of its crossing-state noise.
- LO feedthrough counts the sinks' imbalance and the balanced residue, and leaves out the quad's own offsets.
