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
above the triode edge at ff_hot (``runs/headroom.txt``). The gain at tt fell by 0.1 dB.

## The CT driver fell short at ss_cold

The PMOS CT driver was first drawn at L = 0.5 um in strong inversion. At ss_cold only 0.26 V is
left across it, so it left saturation and the CT current fell to 0.50 mA with the ideal
stand-in bias used at that stage (a scratch run, not kept). It is now at L = 0.35 um near gm/ID 12. With the real bias it
gives 0.47 mA at ss_cold, because IB_CT itself is low there (``runs/headroom.txt``).

## The sinks had 8 mV of margin at ss_cold

The CT replica was drawn at 0.65 of the pair's width while the CT to sink current ratio is
about 0.6, so the pair ran at a higher density than its replica and took more V_GS, which came
out of the sinks' V_DS. The replica is now 0.6 of M5 and its rppd drops 0.21 V at tt. The sinks
sit 29 mV above V_DSsat at ss_cold (``runs/headroom.txt``), which is still short of the 50 mV
that the own row ``sink_margin`` asks for.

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
