# tomix model

The model describes tomix as three memoryless stages in cascade, each fitted at one corner from a short simulation of its block with the rest of the mixer around it. The drawn cells are simulated from their extraction and the others from the schematic, at the corner that sign-off sets. The code is `tomix/model.py` (the equations below) and `tomix/fit.py` (the block runs and fits). The model bench runs both and prints `cg_db`, `iip3_dbm`, `p1db_dbm`, `nf_ssb_db`, `lo_ft_dbm` and `cg_error_db`.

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

## Operating-point check

The bias has a zero-current solution. Every block run prints the sink current of its operating point, and the bench prints as `sink_ua` the one farthest from 1 mA, which the row `model_bias` holds within 700 to 1300 uA. A bias off its working value stops no other figure, but a run that prints no sink current fails the bench.

## Limits

- The stages are memoryless. The transconductor's third-order term comes from a dc sweep, which leaves out the pair's nonlinear capacitances and the swing of DP during commutation, and the model's IIP3 reads 0.43 to 0.92 dB above the two-tone (`runs/model_iip3.txt`).
- G comes from an ac run with the quad at its crossing, where DP has its lowest impedance. The model's gain reads 0.22 to 0.29 dB above the whole mixer's at the three corners (`runs/model_iip3.txt`).
- A pair that is in triode only near the crossing reads far lower in the transconductor run than in the switching mixer. The gain check then fails, as the fault in the quad-gate rail's reference shows.
- The noise figure's harmonic weights are those of a square LO, and the quad's switching noise is a share of its crossing-state noise.
- LO feedthrough counts the sinks' imbalance and the balanced residue, and leaves out the quad's own offsets.
