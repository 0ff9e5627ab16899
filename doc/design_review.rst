Design review of tomix
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second reading
of the plan and the specification added case S1. The table keeps each finding with the test or
run that now covers it. Runs named ``runs/NAME.txt`` are made by ``make review`` and hold the
commands that produced them. All figures come from the schematic with estimated wire loads.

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
       mirror inputs. NMOS mirror gates and CT clamp to VSS, PMOS mirror gates to VDD, VQG falls
       with EN. The off-device table at ff_hot gives 274 nA in all, with the gm stack at 67 nA,
       the follower stacks at 31 nA, the LO tail at 16 nA and the CT driver at 54 nA
       (``runs/leakage.txt``).
     - ``power_down`` at ff_hot (row ``pd_current``), ``runs/leakage.txt``,
       ``runs/device_leakage.txt``. The ff crossing at 1.08 V hot has not been run yet.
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
       tomix_ifbuf into 1 kohm and 0.5 pF gives -2.77 dB from the IF nodes to the load at tt,
       -2.58 dB at ss_cold and -2.84 dB at ff_hot, against -3.0 dB budgeted for coupling and
       follower together (``runs/load_ac.txt``).
     - ``runs/load_ac.txt`` at every corner, then ``conversion`` at every corner (row
       ``conv_gain``).
   * - R4
     - At the LO crossing the quad's V_GD equals I x R_L. With too much current at ff_hot the
       quad enters triode and shunts the load.
     - serious
     - The reference holds I x R near 0.34 V over corners, and the gm mirror input now sits
       near the sinks' V_DS so that the 1:10 ratio holds better (9.5, 8.7 and 10.4 at tt,
       ss_cold and ff_hot). At ff_hot I x R_L is 0.374 V against V_th(quad) of 0.430 V, and
       M1 to M4 sit 9 mV above the triode edge at the crossing (``runs/headroom.txt``). The
       own row ``quad_margin`` holds this at every corner. The plan's 0.1 V below V_th is not
       met (56 mV at ff_hot).
     - ``runs/headroom.txt``, row ``quad_margin``, ``conversion`` at ff_hot. The model's
       iip3 at ff_hot waits for the model.
   * - R5
     - Sinks in triode at ss_cold would let the pair current follow CT instead of the mirror.
     - moderate
     - Sinks near IC = 1 at L = 0.5 um, V_DS set by the CT replica (see S1). At ss_cold the
       sinks sit 29 mV above their V_DSsat and the pair 88 mV (``runs/headroom.txt``). CT
       stepped by 30 mV moves the sink current by 1.6 to 2.7 % (``runs/ct_step.txt``), which
       misses the 1 % set in the review. The lv NMOS has gds/ID near 0.7 per volt even at
       L = 1 um, so a longer sink does not help, and a cascode has no headroom. Open.
     - Rows ``sink_margin`` (unmet, pending) and ``pair_margin``, ``runs/headroom.txt``,
       ``runs/ct_step.txt``. The slow-cold crossing has not been run.
   * - R6
     - CT must charge 2 x 10 pF of RF coupling and its bypass within the wake-up budget.
     - serious
     - A class-A PMOS CT driver, 1:10 mirrors, sink gates near 1.3 pF. The driver gives
       0.61 mA at tt and 0.47 mA at ss_cold (``runs/headroom.txt``), short of the planned
       0.5 mA there. At ss_cold CT reaches 98 % of its final value 75 ns after EN, IB_GM 16 ns
       and IB_SF 13 ns (``runs/wake_probe.txt``). The gain is within 1 dB of final 60 ns after
       EN at ss_cold (row ``wake_up``).
     - ``wake_up`` at every corner, ``runs/wake_probe.txt``, ``start_up``.
   * - R7
     - A beta multiplier has a zero-current solution, which a DC run could land on.
     - moderate
     - Static start-up in tomix_bias that injects while the core is below about half its
       working current, in DC too, and is cut off in power-down. A plain ``.op`` and one started
       from the zero-current node voltages land on the same sink current at every corner
       (925, 808 and 1163 uA at tt, ss_cold and ff_hot, ``runs/op_start.txt``).
     - ``runs/op_start.txt``. The model bench's own sink-current check waits for the model.
   * - R8
     - Once tomix_gm is drawn, a schematic-only Rdeg slip would not reach the model.
     - moderate
     - The layout script will take Rdeg from the schematic. Neither the layout nor the model
       exists yet.
     - Not covered yet, listed as ``fault_model`` in ``signoff/pending``.
   * - R9
     - At -30 dBm per tone a loose transient prints numerical error as intermodulation.
     - moderate
     - Two tones at -24 dBm each from the enabled operating point, reltol 1e-5. The one-tone
       floor and the slope against -30 dBm are recorded in ``runs/two_tone_floor.txt``.
     - ``two_tone`` (row ``iip3_two_tone``), ``runs/two_tone_floor.txt``.
   * - R10
     - Mismatch runs only at tt, while the headroom is least at ss_cold.
     - moderate
     - Rejected in part. CI runs 8 samples at tt. A recorded 8-sample run at ss_cold comes
       before the corners are closed.
     - Not run yet.
   * - R11
     - The class-A clip point of the pair was misstated.
     - minor
     - Corrected in the plan, clip near -5.9 dBm.
     - The model's p1db, not built yet.
   * - S1
     - CT was planned as V_GS of an M5 replica over a replica sink. Two current sources in
       series leave CT to their mismatch, and 3 % moves it by about 0.1 V, which uses up the
       pair's or the sinks' margin at ss_cold.
     - serious
     - The replica sink is an rppd (about 330 ohm) that drops 0.2 V at the replica current,
       so the sinks' V_DS no longer rests on two current sources in series. Still open: the
       sinks' V_DS is 157, 204 and 256 mV at ss_cold, tt and ff_hot (``runs/headroom.txt``),
       because the ratio of IB_CT to IB_GM from the bias moves from 0.56 to 0.71 over corners
       (same run).
     - ``runs/headroom.txt``, ``runs/ct_step.txt``. The ss_cold mismatch run is still to do.
