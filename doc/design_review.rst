BOOMR design review
===================

The plan was reviewed twice by reading alone, and both reviews were then checked against simulation of the first-cut schematics. The first cut was then reviewed by reading its netlists and benches and by runs of them, and the plan's revision after the first cut was reviewed by reading. These tables keep every finding with its failing case, its severity, the fix or the reason for none, and the run that covers it. Figures come from ``signoff sim signoff/boomr.toml BENCH --corner CORNER`` on the schematic netlists, unless a row says otherwise. Open findings are also rows of ``signoff/pending``.

The first three sections record the first cut (element with N_f = 5, no lift, estimated well and wire loads). The later sections record the review of the first cut, the review of the plan's revision, and the reworked element on the drawn chain.

Bias window and element law
---------------------------

The window bench holds one element's node at 0.4 V and feeds its pseudo mirror with the PTAT law (0.75 uA on 1 Mohm and 75 nA on 10 Mohm at 27 C, scaled with absolute temperature). It was run on the element as drawn in the schematic (pair pfet_01v8_lvt W/L 300/1, Mpd 60/1, Mn nfet_01v8_lvt 200/0.5, MnB 40/0.5, so S = 5 and N_f = 5).

.. list-table:: Window bench, schematic element
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - V_SG(Mpd), 1 Mohm / 10 Mohm (V)
     - 0.352 / 0.244
     - 0.487 / 0.384
     - 0.193 / 0.081
   * - V_SG(pair), 1 Mohm / 10 Mohm (V)
     - 0.272 / 0.170
     - 0.382 / 0.310
     - 0.109 / 0.001
   * - V_DS(MnB) at 0.4 V, 1 Mohm / 10 Mohm (V)
     - 0.128 / 0.230
     - 0.018 / 0.090
     - 0.291 / 0.399
   * - follower current, 1 Mohm / 10 Mohm (nA)
     - 433 / 23.8
     - 1986 / 221
     - 56.5 / 3.8
   * - g U_T / (S I_D), 1 Mohm / 10 Mohm
     - 0.058 / 0.054
     - 0.026 / 0.041
     - 0.073 / 0.077
   * - eight elements at zero current, 1 Mohm / 10 Mohm (Mohm)
     - 0.95 / 10.3
     - 2.08 / 13.6
     - 0.76 / 7.1

The element bench sweeps one element at the 10 Mohm bias from zero to 1.4 I_F, fits V(I) with a cubic and evaluates the fit for the THD row's drive of 25 nA plus 20 nA. It chose the pair's length.

.. list-table:: Element bench, static THD of the fitted law for the THD row's drive
   :header-rows: 1

   * - pair (W/L in um)
     - tt
     - slow_cold
     - fast_hot
   * - 210/0.35
     - 2.64 %
     - 3.20 %
     - 0.32 %
   * - 300/0.5
     - 1.86 %
     - 2.28 %
     - 1.08 %
   * - 600/1
     - 0.58 %
     - 0.63 %
     - 0.47 %
   * - 300/1 (kept)
     - 0.35 %
     - 0.46 %
     - 0.33 %

The squared term of the kept element is -0.059, -0.078 and -0.053 of I_F at tt, slow_cold and fast_hot, and the cubic term is 0.025 to 0.028. The 210/0.35, 300/0.5 and 600/1 rows come from the pairlength bench. It writes the first cut's element into the deck with the pair's size changed and Mn, MnB and Mpd as drawn then, and scales each variant's bias until its I_F equals the drawn pair's (40 nA at tt), so the pairs are compared at equal resistance. At fast_hot the 0.35 and 0.5 um pairs do not come down to the drawn pair's 66 nA at any bias (343 and 78 nA), so their fast_hot figures are taken at lower resistance.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - slow_cold on 1 Mohm: the pair needs V_SG = 0.38 V at the input end, so MnB has 18 mV (0.77 U_T) and the first element starves. Fast_hot on 10 Mohm: V_SG(pair) is 1 mV and Mpd has 81 mV (2.7 U_T).
     - blocks tz1, tz10, range_ratio and peak1 at the corners
     - The pair was sized for THD (L = 1 um), and N_f = 5 keeps Mpd saturated at tt and slow_cold. The window does not close at either end. A wider pair would need W/L above 1000 at slow_cold, which breaks the well budget, and it would make fast_hot worse. The rows stay open.
     - window bench; dc bench rows window_mnb, window_mpd and follower
   * - R2
     - The element law's squared term does not cancel, and the plan's 0.35 to 0.5 um pair distorts most.
     - blocks thd10
     - L = 1 um from the element bench (table above). The channel still misses thd10 through R7.
     - element bench; thd bench
   * - R3
     - Mismatch at 15 um^2 devices gives 4.4 to 6.1 % on the 10 Mohm range.
     - risks tz10_mismatch
     - Pair 300 um^2, Mpd 60 um^2, distribution outputs 100 um^2 and reference 320 um^2. Mn is 100 um^2 and MnB 20 um^2, below the plan's 40 um^2, because Mn is N_f times MnB.
     - dc bench, 30 fixed-seed samples at tt: sigma over mean 2.2 %; offset bench: sigma 0.94 mV
   * - R4
     - The PTAT resistor does not see U_T ln 8 with the core's body on VSS.
     - blocks tz1, tz10
     - The kit's model gives 2.36 to 2.51 U_T across the ranges and corners. The ten units are 30.6 kOhm, the equation of R_T is not used for sizing, and R_T is set at tt by the distribution ratio (0.3125).
     - ptat bench (ir_over_ut1, ir_over_ut10); dc bench
   * - R5
     - The PTAT core was budgeted into moderate inversion, which bends the range ratio.
     - risks range_ratio
     - The core runs at IC 0.028 at tt (0.033 at fast_hot), and a 1.96 kOhm trim above the ten units sets the PTAT's own ratio to 9.996 at tt.
     - ptat bench (ratio, ic_core); dc bench (ratio)
   * - R6
     - A follower of 40 pA cannot keep G on M at 1 kHz.
     - risks thd10
     - The follower carries 20 nA at tt and 3.8 nA at fast_hot on 10 Mohm, above the 1.5 nA budget, but G still moves against M by R7.
     - dc bench row follower; thd bench (lag8_mv)
   * - R7
     - On the channel at tt the THD is 2.85 % on 10 Mohm, against 0.35 % for the element law alone. V(M8) - V(G8) moves 4.7 mV at 1 kHz in phase with OUT, where the budget is 0.3 mV.
     - blocks thd10
     - Cause: the follower's V_GS follows the element's common mode through the drain dependence of MnB (about 6 mV) and Mn (about 4 mV) over a 0.45 to 0.85 V sweep, so the elements near OUT change resistance with the output swing. In weak inversion the lvt NMOS shifts by 10.6, 10.1, 8.8 and 5.6 mV per volt of V_DS at L = 0.5, 1, 2 and 4 um, so length helps little. Attempts, thd bench at tt: Mn and MnB at L = 1 um 2.0 %, at L = 2 um 1.6 %; MnB as a self-cascode (upper device 3 times the lower in W/L) 1.45 % (1.93 % at slow_cold, 1.47 % at fast_hot), but the range ratio moved to 10.68 at tt and peak1 rose to 3.5 dB at slow_cold and 1.58 dB at fast_hot; with a 7 times self-cascode on MnB and another on Mn 0.79 %, but 4.8 to 8.8 dB of peaking from the top device's overlap on M. With MnB replaced by a sink copying a replica held at 0.4 V and Mn's drain held 1.0 V above G, the thdideal bench gives 0.43 % at tt, 0.75 % at slow_cold and 0.42 % at fast_hot, and V(M8) - V(G8) falls from 4.7 to 0.08 mV at tt. None was kept, and the row stays open with 2.85 % at tt.
     - thd bench (thd10_pct, lag8_mv); element bench; thdideal bench
   * - R8
     - On 10 Mohm with C10 = 0.4 pF the transimpedance peaks 2.4 dB at tt and 5.1 dB at fast_hot, with the loop's phase margin near 88 deg.
     - blocks peak10, peak1
     - Cause: the chain is an RC ladder whose transfer admittance lags at 30 to 300 kHz (the pair's gate capacitance hangs on G, which the follower only holds up to a few hundred kHz, and the well estimates add 140 fF a node). C10 is now 0.82 pF and C1 0.92 pF. Peaking on 1 Mohm at slow_cold and low current remains, because the starved first element of R1 slows the ladder.
     - ac bench at the low, middle and high input of each range
   * - R9
     - The bias filter of the plan has no device that works at every corner: with IBIAS near 0.6 to 0.94 V a PMOS filter is off.
     - blocked start-up and noise
     - Fourteen long lvt transmission gates in triode, the NMOS gate at VDD and the PMOS gate at VSS. The corner is 516 to 930 Hz on both ranges at the three corners, and start-up takes at most 2573 us.
     - mepr bench (filter_hz, filter10_hz); startup bench
   * - R10
     - The PTAT output needs about 0.6 V of compliance at slow_cold, and the chain's pfet_01v8 reference leaves IBIAS at about 0.6 V there.
     - risks tz1 at slow_cold
     - Not changed. The compliance bench at slow_cold puts IBIAS at 0.71 V on 1 Mohm against the PTAT output's compliance of 0.49 V (0.82 V against 0.41 V on 10 Mohm). The reference diode receives all but 0.06 % of the current that the output gives at 1.2 V.
     - compliance bench at slow_cold

   * - R11
     - At equal bias (windowvariants bench, 27 C, 1.8 V) the first cut's chain moves +31 % and +17 % at ss and -15 % and -14 % at ff (1 and 10 Mohm), beyond the +/-30 % row once the PTAT resistor's corner (about 11 %) is added.
     - blocks tz1 at slow_cold, tz10 and function at the corners
     - Cause from the windowvariants bench: with an ideal 80 mV level shift in place of Mn and MnB, the PMOS half tracks to +6 % and +7 % at ss and -6 % and -8 % at ff. The NMOS half does not cancel, because V_GS(Mn) - V_GS(MnB) = n_n U_T ln N_f moves with the NMOS slope factor and with the drain dependence of two devices at very different V_DS (MnB at V_G, Mn at VDD - V_G). Mpd at 2 and 4 um (W/L 60) narrows the 0 to 70 C change at tt from -21 % and -26 % to -12 % and -6 % (2 um) and -14 % and -12 % (4 um), but not the process spread (ss +42/+22 % and +40/+24 %, ff -16/-16 % and -18/-18 %). Fixed in the reworked element by N_f = 2 with the lift (see below).
     - windowvariants bench; dc bench

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - At fast_hot on 10 Mohm the pair's V_SG is near zero and Mpd is not saturated, so R_T is low and the range ratio falls below 9.5.
     - blocks tz10, range_ratio
     - Held. The dc bench gives Mpd 2.7 U_T at fast_hot on 10 Mohm, tz10 6.39 Mohm and a ratio of 9.05. The suggested lift of Mpd's gate and MnB's source on 10 Mohm is not built, because it needs a low-impedance sink near 0.1 V for eight follower currents that span 30 nA to 2 uA across the corners. A larger N_f was tried in the windowvariants bench: N_f = 10 (MnB halved, I_D doubled) gives Mpd 3.8 U_T at fast_hot on 10 Mohm against 2.7, but moves the element's range ratio at tt from 10.9 to 11.6 at equal bias and widens the process spread of R11 (+41 % and +20 % at ss, -17 % and -15 % at ff), so it was not adopted. The case is the project's row window_mpd and stays open.
     - dc bench rows window_mpd, tz10, range_ratio
   * - 2
     - No bench puts the extracted chain in the loop, so the well capacitance could add peaking unseen.
     - blocks the binding rows on the drawn chain
     - Not built: the chain has no layout yet. The schematic carries 140 fF a junction well and 70 fF at each end as labelled estimates, above the plan's 100 fF budget, and the ladder peaking of R8 is already visible with them. The extracted chain in the closed loop is pending.
     - pending until the chain is drawn
   * - 3
     - The start-up figure could pass with the PTAT stuck at zero current, because the target value was OUT's own final value.
     - blocks startup
     - Fixed in the bench. It applies 25 nA on 10 Mohm and 250 nA on 1 Mohm, takes the target from the operating point of the same deck with the supply at its final value, starts the transient from zero with uic, and fails when OUT ends outside 1 % of the target.
     - startup bench, both ranges and both ramps
   * - 4
     - READY could stay high for 2 to 3 us after RANGE changes, so a host could read the old range.
     - blocks the control block
     - Not built: the control block does not exist yet. Its description in the pending list carries the rule that READY falls combinationally as soon as RANGE differs from the settled range, and that the logic bench checks it before the next clock edge.
     - pending until the control block is built
