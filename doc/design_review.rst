Design review of tomix
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second reading
of the plan and the specification added case S1. Once the first circuit had landed, the layout,
model and corners plan was reviewed again by one reviewer with the landed benches, which added
L1 to L5. The plan of the gain step, the hot low-supply headroom and the model's operating point
was reviewed once more with the landed circuit, which added G1 to G5. G1 and G2 are closed with
the gain step. G3 concerns a drawn top level, which does not exist yet. The plan to draw the
other four blocks was reviewed with the landed rail, which added K1 to K7. K1, K6 and K7 were
closed before any of those blocks was drawn, and K2 to K5 with the drawing. The table keeps each
finding with the test or run that now covers it. Runs named ``runs/NAME.txt`` are made by ``make
review``, ``make crossings``, ``make mismatch``, ``make schematic``, ``make model-records`` and
``make step-sizing``, and hold the commands that produced them. Review runs simulate every block from its
schematic with estimated wire loads. The sign-off run is ``signoff run signoff/tomix.toml -v``,
in which all seven blocks are their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ff_hot the follower sinks and the LO tail are the only off devices in their paths.
       Long-L lv NMOS leaks 4 to 13 nA per square there (``runs/device_leakage.txt``), so the
       1.2 mA follower sinks alone would exceed 2 uA.
     - serious
     - Minimum-length footers switched by EN under the follower sinks, the LO tail and their
       mirror inputs. NMOS mirror gates and CT clamp to VSS, PMOS mirror gates to VDD, VQG
       clamps to VSS, and a PMOS header opens the quad-gate rail's pass device and follower.
       The off-device table at ff_hot gives 462 nA in all, with the gm stack at 133 nA, the
       follower stacks at 31 nA, the LO tail at 16 nA and the CT driver at 54 nA
       (``runs/leakage.txt``). The gm stack grew with the wider pair and sinks.
     - ``power_down`` at ff_hot (row ``pd_current``, 0.52 uA in the sign-off run),
       ``runs/leakage.txt``, ``runs/device_leakage.txt``, and ``power_down`` at the crossings
       (``runs/crossings.txt``).
   * - R2
     - A bias node still decaying through subthreshold devices draws about C nVt / t, which a
       window too close to the EN edge would count.
     - moderate
     - Active clamps on every bias node. The window runs 500 to 600 ns after EN falls, and the
       bench prints an operating point with EN low beside it as a cross-check only.
     - ``power_down`` prints ``idd_ua`` and ``idd_op_ua``.
   * - R3
     - The IF coupling divides against the follower input and loads the 350 ohm load, so it
       loses 0.5 to 1.5 dB more than first budgeted.
     - serious
     - Short-L followers, C_c = 2 pF and R_b = 8 kohm. The AC run of tomix_load with
       tomix_ifbuf into 1 kohm and 0.5 pF gives -2.80 dB from the IF nodes to the load at tt,
       -2.57 dB at ss_cold and -2.91 dB at ff_hot, against -3.0 dB budgeted for coupling and
       follower together (``runs/load_ac.txt``).
     - ``runs/load_ac.txt`` at every corner and crossing, then ``conversion`` at every corner
       (row ``conv_gain``).
   * - R4
     - At the LO crossing the quad's V_GD equals I x R_L. With too much current at ff_hot the
       quad enters triode and shunts the load.
     - serious
     - The reference holds I x R_L within 0.32 to 0.35 V at the three corners. The quad-gate
       rail no longer sits at VDD (see L3 and G5), so the quad keeps 226 mV of margin at ff_hot
       (``runs/schematic.txt``) and at least 97 mV at every crossing (``runs/crossings.txt``).
     - Row ``quad_margin`` (50 mV), ``runs/crossings.txt``, ``runs/mismatch.txt``,
       ``conversion`` at ff_hot, row ``iip3`` of the model at ff_hot (+3.13 dBm).
   * - R5
     - Sinks in triode at ss_cold would let the pair current follow CT instead of the mirror.
     - moderate
     - Sinks near IC = 1 at L = 0.5 um, V_DS set by the CT replica (see S1 and L4). At ss_cold
       the sinks sit 65 mV above their V_DSsat and the pair 110 mV (``runs/schematic.txt``). CT
       stepped by 30 mV still moves the sink current by 1.7 to 2.5 % (``runs/ct_step.txt``),
       so the 1 % set in the review is not met. The lv NMOS has gds/ID near 0.7 per volt even
       at L = 1 um, so a longer sink does not help, and a cascode has no headroom. Open.
     - Rows ``sink_margin`` and ``pair_margin``, ``runs/ct_step.txt``, ``runs/crossings.txt``.
   * - R6
     - CT must charge 2 x 10 pF of RF coupling and its bypass within the wake-up budget.
     - serious
     - A class-A PMOS CT driver, 1:10 mirrors into 300 um2 of sink gate. The driver gives 0.66 mA at
       tt and 0.53 mA at ss_cold (``runs/op_probe.txt``). At ss_cold CT reaches 98 % of its
       final value 75 ns after EN, IB_GM 22 ns and IB_SF 19 ns (``runs/wake_probe.txt``). The
       gain is within 1 dB of final 60 ns after EN at ss_cold (row ``wake_up``). The charge
       grows with the coupling capacitance, so the datasheet and README allow at most the
       10 pF per side of every testbench. No bench runs a larger one.
     - ``wake_up`` at every corner, ``runs/wake_probe.txt``, ``start_up``.
   * - R7
     - A beta multiplier has a zero-current solution, which a DC run could land on.
     - moderate
     - Static start-up in tomix_bias that injects while the core is below about half its
       working current, in DC too, and is cut off in power-down. A plain ``.op`` and one started
       from the zero-current node voltages land on the same sink current at every corner
       (922, 840 and 1091 uA at tt, ss_cold and ff_hot, ``runs/op_start.txt``).
     - ``runs/op_start.txt``, and row ``model_bias``, which holds the sink current of every
       block run of the model within 30 % of 1 mA (G4).
   * - R8
     - Once tomix_gm is drawn, a schematic-only Rdeg slip would not reach the model.
     - moderate
     - ``layout/tomix_gm.py`` takes every size, Rdeg's included, from ``circuits/tomix_gm.spice``,
       so a slip in the schematic reaches the extraction that the model simulates. A slip of
       M9's width cuts the sink current to 378 uA, which row ``model_bias`` catches (G4). A slip
       of the QX follower in tomix_term, which stays schematic, moves the model's gain by more
       than 1 dB.
     - The [[fault]] entries ``tests/faults/term_qx_follower.patch`` (fails
       ``spec:model_gain``) and ``tests/faults/gm_mirror_width.patch`` (``build = "make gds"``,
       one entry failing ``spec:model_bias`` and one aimed at ``spec:p1db`` listed in
       ``signoff/pending``).
   * - R9
     - At -30 dBm per tone a loose transient prints numerical error as intermodulation.
     - moderate
     - Two tones at -24 dBm each from the enabled operating point, reltol 1e-5. The one-tone
       floor and the slope against -30 dBm are recorded in ``runs/two_tone_floor.txt``.
     - ``two_tone`` (row ``iip3_two_tone``), ``runs/two_tone_floor.txt``.
   * - R10
     - Mismatch runs only at tt, while the headroom is least at ss_cold.
     - moderate
     - Rejected in part. CI runs 8 samples at tt. Eight samples at ss_cold and at ff_hot are
       recorded outside CI on the extracted core.
     - ``runs/mismatch.txt``.
   * - R11
     - The class-A clip point of the pair was misstated.
     - minor
     - Corrected in the plan, clip near -5.9 dBm. The model clips the transconductor at twice
       the sink current, and its P1dB is -8.88 to -6.41 dBm, 0.06 to 0.16 dB below a power sweep
       of the transistors.
     - Row ``p1db`` of the model, ``runs/model_p1db.txt``.
   * - S1
     - CT was planned as V_GS of an M5 replica over a replica sink. Two current sources in
       series leave CT to their mismatch, and 3 % moves it by about 0.1 V, which uses up the
       pair's or the sinks' margin at ss_cold.
     - serious
     - The replica sink is an rppd of about 340 ohm, so the sinks' V_DS never rests on two
       current sources in series. With the CT current cascoded (L4) the sinks' V_DS is 182,
       222 and 268 mV at ss_cold, tt and ff_hot (``runs/schematic.txt``).
     - Row ``sink_margin``, ``runs/ct_step.txt``, ``runs/mismatch.txt``.
   * - L1
     - The headroom rows read device probes inside tomix_gm and tomix_quad, which find nothing
       once the cells are extracted and renumbered.
     - serious
     - ``benches/headroom.sp`` prints node voltages only. V_DSsat comes from lone replicas of
       the same size outside the IP, their terminals copied from the core's nodes by
       controlled sources, so nothing is added inside a drawn cell. A test holds the replicas'
       sizes to the schematic. Device probes stay in review decks.
     - Rows ``sink_margin``, ``pair_margin`` and ``quad_margin`` in the sign-off run with every
       layout key set, ``tests/test_benches.py``.
   * - L2
     - Block limits of the ideal values (2/pi for the quad) fail on the schematic.
     - serious
     - Each block's limit is the least value with which the rest of the chain, measured on the
       schematic, still gives -2 dB, and the highest of the three corners serves them all: G
       of at least 6.91 mS, a quad current gain of at least 0.41, and 595 to 805 ohm for the
       loads. The extraction gives 8.82 to 9.27 mS, 0.525 to 0.573 and 632 to 743 ohm.
     - ``signoff/tomix_gm.toml``, ``tomix_quad.toml`` and ``tomix_load.toml``, each run on the
       schematic before drawing and on the extraction after.
   * - L3
     - 8 mismatch samples at ff_hot put the quad up to 24.5 mV into triode, with 8.9 mV of margin
       at nominal.
     - serious
     - VQG no longer sits at VDD. It first came from a quad replica stacked on a copy of the CT
       current in an rppd, and now from a flipped voltage follower over a reference a
       long-channel V_GS below CT (G5), so the pair's drain sits near 0.5 V and the extra supply
       goes to the quad. The quad is twice as wide. The quad now keeps 226 mV at ff_hot and 199
       to 263 mV over 8 samples there on the extracted core (``runs/mismatch.txt``), and the
       ``quad_margin`` row is raised to 50 mV.
     - Row ``quad_margin``, ``runs/mismatch.txt`` (8 samples at ff_hot, extracted core).
   * - L4
     - The sinks leave saturation at ss, 1.08 V and 85 C (-6.2 mV) and keep 29 mV at ss_cold,
       because the CT replica's drop followed the supply and not the sinks' V_DSsat.
     - moderate
     - The CT current is cascoded and raised, and the pair, sinks and quad are wider, so the
       stack fits at 1.08 V. The sinks keep at least 57 mV at every corner and crossing. Over 8
       samples at ss_cold they keep 51.7 to 73.3 mV and the pair 104.8 to 120.7 mV
       (``runs/mismatch.txt``), so every sample keeps 50 mV there, as it does at ff_hot. The
       1 % bar of the 30 mV CT step is still open (R5).
     - Row ``sink_margin`` in both configurations, ``runs/crossings.txt``,
       ``runs/mismatch.txt``.
   * - L5
     - An IIP3 from the pair and the IF buffer alone reads 1.1 dB optimistic.
     - moderate
     - The model fits the quad's and the IF path's third-order terms from their own runs. Its
       IIP3 is 0.43 to 0.92 dB above the two-tone at the three corners, within the stated 1 dB.
     - Row ``iip3`` of the model, ``runs/model_iip3.txt``.
   * - G1
     - Rdeg_low of 270 ohm with a 2 x 24 ohm shunt and a 240 um switch stepped G by only 4.3 to
       4.5 dB at 2.4 GHz on the extracted cell, against 5 to 7 dB. The source nodes' few
       tenths of a pF bypass Rdeg_low at 2.4 GHz.
     - serious
     - Rdeg_low of about 800 ohm as two mirrored strips, sized from 2.4 GHz runs of the
       extracted cell, a 120 um switch, and the shunt halves trimmed so that the main step's G
       stays at 8.83 mS at tt. The pair's units alternate in pairs and only SN's risers cross
       the gap, which cut the SP to SN coupling from 68 to 46 fF and gained 0.9 dB of step.
       The whole chain steps 5.74, 5.49 and 6.08 dB at tt, ss_cold and ff_hot. The schematic
       reads the step about 3.4 dB high, so the step is judged on the extraction only. A tenth
       of the shunt for the switch's on-resistance, as the plan had it, would cost the 5 dB
       (design notes, The switch could not be a tenth of the shunt), so that share is listed
       in ``signoff/pending`` at 17.7 %.
     - Row ``gain_step`` at every corner on the extracted core, ``gain_step`` at eight
       crossings in ``runs/crossings.txt``, ``runs/step_sizing.txt``, row ``nf_ssb_low``.
   * - G2
     - The transconductor fit spanned plus and minus 0.15 V of a 0.3 V dc sweep, so in the
       low-gain step the P1dB search left the fitted range, the bench exited 1, and the main
       step's locked rows lost their figures with it.
     - serious
     - The low step has its own runs: a dc sweep over plus and minus 0.6 V, its gain from the
       2.4 GHz ac point, its third-order term from a short two-tone and its compression from a
       stepped 2.4 GHz run. The quad run's top step lies 13 to 17 % above the transconductor's
       output at the low step's 1 dB point, and the bench refuses a P1dB beyond it. A low-step
       figure that can't be computed is left out with its reason on stderr, so only its row
       fails, and the bench exits 0 once every main-step figure is printed.
     - Rows ``iip3_low``, ``p1db_low``, ``nf_ssb_low`` and ``model_gain_low`` at every corner,
       the tests of ``tests/test_model.py`` with a failing low-step run, fit and figure,
       ``runs/model_iip3_low.txt`` and ``runs/model_p1db_low.txt``.
   * - G3
     - A drawn top level gives a flat extraction that renames xgm/sp to xgm_sp, so the
       controlled sources of ``benches/headroom.sp`` would read unconnected nodes, and every
       headroom row and ``step_bias_shift`` would lose its figure.
     - moderate
     - Benches that read inner nets are to take their names from the configuration, and the
       headroom bench is to run once on the extracted macro before its layout key lands. The
       top level is not drawn yet, so nothing is changed.
     - No run covers it yet. It applies once the top level is drawn.
   * - G4
     - With M9 at 60 um the sinks carry 378, 304 and 501 uA at tt, ss_cold and ff_hot, yet the
       transconductor alone compresses at -10.6, -12.3 and -9.1 dBm, above -17 dBm. Once the
       model bench goes on past a wrong operating point, the entry aimed at p1db is not caught.
       Before, the bench stopped, which the faults check counts as an error.
     - moderate
     - The bench prints the sink current farthest from 1 mA over its four block runs, which
       row ``model_bias`` holds within 700 to 1300 uA, and goes on to every other figure. The
       entry aimed at p1db stays a listed miss with the P1dB it gives (-11.1, -12.9 and -9.3 dBm), and a
       second entry of the same patch aimed at ``model_bias`` catches the slip.
     - The two [[fault]] entries of ``tests/faults/gm_mirror_width.patch`` in CI, row
       ``model_bias``.
   * - G5
     - ``at`` on supply and temperature keeps each corner's passives, so no row reached ss with
       bcs passives at 1.08 V and 85 C, where the pair kept -2.1 mV on the extracted core. At
       the tt process it kept 39.7 mV there. The mirrored feed of VQG sat in triode at every
       corner and left VQG 90 to 130 mV below a 1.08 V supply.
     - moderate
     - The locked configuration ``signoff/tomix_crossings.toml`` holds the three headroom rows
       at the five hot low-supply crossings. VQG comes from a flipped voltage follower one PMOS
       V_SG above QX, which is a long-channel V_GS below CT, so VQG reaches within 16 to 19 mV
       of a 1.08 V supply at ss (design notes, The pair ran out of headroom at hot low supply).
       At the five crossings the sinks keep at least 56.7 mV, the pair 59.1 mV and the quad
       76.9 mV on the extracted core, and every sample of 8 at ss_cold and ff_hot keeps 50 mV
       (``runs/mismatch.txt``). The rail's loop has 82 to 111 degrees of phase margin
       where it regulates (``runs/vqg_loop.txt``).
     - The headroom rows of ``signoff/tomix_crossings.toml``, ``runs/crossings.txt``,
       ``runs/mismatch.txt``, row ``vqg_ringing``, ``runs/vqg_loop.txt``.
   * - K1
     - VQG sat one PMOS V_SG above QX, so the skewed processes moved the pair's drain against the
       quad's NMOS V_GS. At 1.08 V and 85 C with bcs passives the pair kept 45.5 mV at sf and
       the quad 49.0 mV at fs, and with 8 samples at typical passives the quad fell to 22.0 mV
       at fs. The five crossings hid it.
     - serious
     - VQG is now a quad replica's V_GS above the pair-drain reference. xm6's V_SG is taken
       back by a copy of it in the reference, and a 0.15 V rppd drop keeps the replica's feed
       clear of VDD (design notes, The rail split the headroom at the skewed corners). The
       locked configuration ``signoff/tomix_skew.toml`` holds the three headroom rows at sf and
       fs with bcs and with wcs passives. With all seven blocks extracted every margin keeps
       64.1 mV or more at the four skewed corners and 52.4 mV or more at the crossings. Of 8
       samples at sf and fs every margin keeps 54.8 mV or more except the quad at fs, where one
       sample keeps 48.5 mV (51.6 mV before the rail and the bias were drawn), which is listed
       in ``signoff/pending``. The loop has 74 to 105 degrees of phase margin where it
       regulates.
     - The headroom rows of ``signoff/tomix_skew.toml`` and ``signoff/tomix_crossings.toml``,
       ``runs/mismatch.txt``, ``runs/crossings.txt``, row ``vqg_ringing``,
       ``runs/vqg_loop.txt``.
   * - K2
     - Once tomix_term and tomix_bias are drawn, every bench reads their extraction, so the
       patched schematics of ``term_qx_follower`` and ``bias_startup`` no longer reach a figure.
       The first patch draws 0.1 um fingers, and the second changes a connection that no size
       read by a script can carry.
     - serious
     - Both faults are size slips that the cells' scripts draw, rebuilt with ``make merged
       DRAWN=CELL`` and applied without fuzz. xm8 of tomix_term is drawn at 10 um for 100 um
       (ten 1 um fingers), and xsup of tomix_bias at l = 100 um for 10 um. On the extraction the
       first leaves the pair 47.3 mV at ss_cold and the second keeps the reference from starting
       at ss_cold. The entry aimed at ``model_gain`` stays a listed miss in ``signoff/pending``,
       since the slipped follower does not take the pair into triode.
     - The faults check of ``signoff/tomix.toml`` with all seven blocks extracted.
   * - K3
     - Magic writes one transistor per gate stripe, and whole-chain runs cost about 0.25 s per
       transistor of the drawn cells, so four more drawn blocks would take CI near 40 minutes.
       A netlist with the fingers merged runs three to four times faster but is not the same
       model.
     - serious
     - The fully merged netlist is not signed off on. Against Magic's it reads 0.29 to 0.53 dB
       more conversion gain and 2.6 to 5.2 % more quad current gain, and it joins devices that
       the layout draws as separate PCells. The kit's lv card is written for one instance per
       drawn multi-finger device, so Magic's netlist overcounts the outer fringe
       (``runs/merged.txt``). The benches simulate Magic's netlist with the fingers of each drawn
       PCell joined, as each layout script lists them (``make merged``). On seven drawn blocks it
       reads 0.34 to 0.63 dB more conversion gain than Magic's and halves the run time.
     - ``runs/merged.txt``, the timed CI run in the README.
   * - K4
     - The kit's rppd adds about 70 ohm at each joint of series strips, while netgen merges them,
       so a resistor drawn as strips moves the mirrored currents about 3 % with LVS clean.
     - moderate
     - R1 and R_B of tomix_bias are serpentines written as their strips in series, 6 x 9.77 um
       and 2 x 10.86 um, for the resistance of the former single strips at tt. Every other
       rppd of the four blocks is one straight strip or full-length parallel strips. IB_GM and
       IB_CT stay within 0.2 % on the schematic, and the headroom bench reads 925.5 uA of sink
       current at tt on the schematic and on the extraction alike.
     - The headroom bench's sink current on the schematic and on the extraction at tt
       (``runs/schematic.txt``, ``runs/release.txt``).
   * - K5
     - A bench of the LO buffer loaded by the quad's schematic leaves out the quad's wiring and
       the top level's estimate, about 15 and 20 fF on each of LQP and LQN, so its swing would
       read about 0.4 dB high.
     - moderate
     - The LO buffer's row ``lo_swing`` in ``signoff/tomix_lobuf.toml`` loads LQP and LQN with
       the quad's extraction and 20 fF each of the top level's estimate. The extracted buffer
       gives 399 mV or more against the 270 mV that the chain needs.
     - Row ``lo_swing`` of ``signoff/tomix_lobuf.toml`` at the three corners.
   * - K6
     - With the system Python first on PATH, ``pip install`` stops on PEP 668, so both README
       commands failed on a fresh machine.
     - moderate
     - ``make setup`` makes a virtual environment in ``.venv`` and installs the pinned packages
       into it, and the Makefile puts its bin first on PATH for every recipe, bench post script
       and fault build. ``.ci/run`` and the README's first command start with it.
     - ``.ci/run`` and the README's first command on fresh clones with only the system
       directories on PATH (README, Getting started).
   * - K7
     - ``make conversion`` simulated without building the drawn cells, so on a fresh clone the
       README's first command stopped after 4 s.
     - moderate
     - Every target that simulates depends on the drawn cells: ``conversion`` and ``signoff`` on
       ``make gds``, and every review run on the GDS files.
     - The README's first command on a fresh clone (README, Getting started).
