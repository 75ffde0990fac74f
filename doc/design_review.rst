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
     - First cut: the dc bench gave Mpd 2.7 U_T at fast_hot on 10 Mohm, tz10 6.39 Mohm and a ratio of 9.05. Fixed in the reworked element by the lift (revision review V2 below): Mpd's V_SD is 12 to 16 U_T at every corner and tz10 is 7.98 Mohm at fast_hot. A larger N_f was tried in the windowvariants bench: N_f = 10 (MnB halved, I_D doubled) gives Mpd 3.8 U_T at fast_hot on 10 Mohm against 2.7, but moves the element's range ratio at tt from 10.9 to 11.6 at equal bias and widens the process spread of R11 (+41 % and +20 % at ss, -17 % and -15 % at ff), so it was not adopted.
     - dc bench rows window_mpd, tz10, range_ratio
   * - 2
     - No bench puts the extracted chain in the loop, so the well capacitance could add peaking unseen.
     - blocks the binding rows on the drawn chain
     - The chain is drawn (layout/boomr_mepr.tcl) and signoff/boomr.toml simulates its Magic extraction in every channel bench. Every junction well is 811 um^2 and the wells bench gives 84.4 fF each to the supplies, 137.6 fF on the node in all. G carries 133 fF of wiring (51 fF to the supplies, 40 fF to M), against the first cut's 25 fF estimate. The dc and thd benches place the channel's cells at the top of the deck, so that their probes of the chain's nets reach the extraction, and read currents from replicas. On the first cut's layout the extracted chain agreed with the schematic within 0.12 % on tz and 4.7 % on thd10 at the three corners. On the reworked chain the extraction exposed peaking at fast_hot that the schematic did not show (L3 below).
     - wells bench (row junction_well); every channel bench on the extracted chain
   * - 3
     - The start-up figure could pass with the PTAT stuck at zero current, because the target value was OUT's own final value.
     - blocks startup
     - Fixed in the bench. It applies 25 nA on 10 Mohm and 250 nA on 1 Mohm, takes the target from the operating point of the same deck with the supply at its final value, starts the transient from zero with uic, and fails when OUT ends outside 1 % of the target.
     - startup bench, both ranges and both ramps
   * - 4
     - READY could stay high for 2 to 3 us after RANGE changes, so a host could read the old range.
     - blocks the control block
     - ``ready`` is the registered flag gated by a comparison of the RANGE pin with the settled range, so it falls as soon as RANGE moves. The logic bench checks it 1 ns after every move of RANGE, once 5 ns before a clock edge, and finds it low. The planted fault late_ready removes the comparison and gives 25 failures.
     - logic bench (row logic); fault late_ready

Review of the first cut
-----------------------

The first cut's netlists and benches were read, and runs of them were checked. Each finding below was mended or is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - Function bench, 1 us ramp, first cut: OUT rang from 0 to 0.68 V at about 1 MHz for 100 to 150 us at tt and fast_hot while the startup row passed on OUT's final value. The filter capacitor on VSS held PG near 0 V, so the chain's bias started far above nominal, and the loop loses its margin above about 4.5 times nominal bias on 1 Mohm at tt (2.5 times at fast_hot), negative at 100 times.
     - blocked start-up
     - The feedback pole and zero, 1/(2 pi R (C_f + C_in)) and 1/(2 pi R C_f), move onto the 0.8 MHz crossover when the chain's resistance falls, and no op-amp change removes this with C_in/C_f near 12. The filter capacitor on VDD makes the chain's bias rise from zero, so the trajectory never passes above nominal. The op-amp's own bias is up within 10 us.
     - startup bench, row startup_swings (the first cut gives 173 to 496 reversals); loopbias bench
   * - F2
     - The bias line filter capacitor held PG against VSS while the distribution mirrors sit on VDD, so above the filter corner every mirror's V_SG carried the supply ripple.
     - risks the plan's supply budget
     - The filter capacitor is an lvt PMOS gate held to VDD (2800 um^2, corner 590 to 880 Hz on both ranges at the three corners). The psr bench still misses its row by about 26 dB: the op-amp's input pair has its n-well on VDD and couples the supply into IN through its gate, and the chain's Mn drains add their own path (R13 below).
     - mepr bench (filter_hz, filter10_hz); psr bench, row psr
   * - F3
     - A fourier log whose first table prints THD as nan returned the next table's THD (lag8, 3.97 %) as thd10.
     - a failed measurement could pass thd10
     - The reader stops at the next table and accepts only finite numbers. Nan and inf fail in every reader.
     - measure tests fourier-thd-nan-first, fourier-thd-none-first, fourier-thd-second-table
   * - F4
     - The dc bench estimated inversion from gm/Id with n = 1.4 and printed negative coefficients (ic_n1 -0.0095 at tt) and a PTAT core five times the ptat bench's, so the specification's weak-inversion requirement was not shown.
     - risks the weak-inversion requirement
     - Each device role has a replica in the dc deck. I_spec per square comes from a ramp of the replica's own drain current at the same corner, and IC = I_D/(I_spec W/L). On the first cut the largest bias IC on 1 Mohm at 50 nA was 0.065 at tt and slow_cold and 0.083 at fast_hot, and the PTAT core gave 0.028 at tt as the ptat bench does.
     - dc bench, row ic_bias (ic_bias_max1 at most 0.1)
   * - F5
     - The 25 fF estimate on G stood for Mn's p-well in its deep n-well and the wiring, where the kit's junction gives 60 to 90 fF at the drawn area.
     - risks thd10 and peaking
     - The chain is drawn, so every bench simulates the extraction instead of an estimate. Mn's p-well is at the rules' minimum, 193 um^2 (23 fF to the deep n-well), and G carries 133 fF of wiring in all.
     - wells bench; every channel bench on the extracted chain
   * - F6
     - The function bench read the 10 Mohm high point at 3 ms, the instant at which the range pin and the input moved, and changed range in one direction only.
     - function rows could read a transition
     - Readings 100 us before each edge, 1 ms after an input step and 2 ms after a range change. The change back to 10 Mohm has its own readings, and err_pct is the worst of the three segments.
     - function bench; measure tests function-error-*
   * - F7
     - Several entries above cited runs of a plain SPICE copy that was not in the repository.
     - a figure could not be repeated
     - The runs are block benches: pairlength (pair lengths), windowvariants (ideal level shift, longer Mpd, N_f = 10), thdideal (ideal sink and Mn drain) and compliance (R10). The entries above give their figures. Two diagnosis runs of the rework are not in the repository and say so where they are cited.
     - pairlength, windowvariants, thdideal and compliance benches

Review of the revision after the first cut
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - Slow_cold on 10 Mohm: with Mn's drain bootstrapped by a PMOS follower, MnB at a like V_DS plus its cascode needs V_G of 0.34 to 0.38 V, which elements 1 to 4 never reach. About 65 % of MnB's drain path stays and switches in and out each cycle, about 1 % THD from that path alone.
     - blocks thd10
     - No cascode was used. V_DS equal by construction (Mn's drain at twice V_G) has a zero-current solution at G = 0 that the operating point finds (doc/failures.md), so it was not built. The reworked element instead holds element 1's MnB at n U_T ln 2.5 plus n U_T ln N_f above LIFT wherever the lift is active (3.4 U_T at tt and 3.2 U_T at fast_hot on 1 Mohm). A bootstrapped Mn drain halved the THD but was not kept (attempt 3 under thd10 below). The row stays open.
     - thd bench; dc bench (vg1, vds_n1, vds_nb1 on both ranges)
   * - V2
     - Fast_hot: V_SD(Mpd) = V_SG(pair) + n U_T ln N_f, so a larger N_f adds the same PTAT term everywhere, leaving V_SD 76 to 96 mV apart between ranges and the ratio about 9 % low.
     - blocks range_ratio
     - The lift regulates element 1's Z to n U_T ln 2.5 below A on both ranges, so Mpd's V_SD is the same on both ranges wherever LIFT can rise (0.36 to 0.37 V at tt and fast_hot), and N_f falls to 2. At slow_cold on 1 Mohm Mpd's V_SG exceeds the target and LIFT rests on VSS, so V_SD is 0.45 V there against 0.37 V on 10 Mohm, and the ratio misses at slow_cold instead of fast_hot.
     - dc bench (vz1, lift on both ranges; row range_ratio)

The reworked element
--------------------

The element keeps its topology. Three things changed after the first cut:

- N_f is 2 instead of 5 (MnB 100/0.5 against Mn 200/0.5). The offset n U_T ln N_f between Mn and MnB moves with the NMOS slope factor, so a small N_f keeps the process spread of R11 small. The distribution outputs went from 100/1 to 54/1 to keep R_T. That is 54 um^2 against the 80 um^2 of the plan's mismatch budget (R3). The mismatch row was run on it instead of the budget and gives 2.67 % at tt against 5 % (2.68 % at slow_cold and 2.51 % at fast_hot, doc/mismatch.md).
- MnB's source and body and Mpd's gate sit on a shared net LIFT, with MnB in its own p-well. The pseudo mirror is referenced to LIFT, so V_GS(MnB) = V_SG(Mpd) whatever LIFT is. A slow loop in boomr_mepr (MT, MI1, MI2, ML1, ML2, MS, MLB and a MIM capacitor, 2 pF to VSS then and a 3.1 pF Miller capacitor from R to LIFT since W12) raises LIFT until element 1's Z sits n U_T ln 2.5 below A. Mpd then has about 0.36 V of V_SD on both ranges wherever Mpd's own V_SG is smaller than that (tt and fast_hot), and LIFT rests on VSS where it is larger (slow_cold). LIFT can only sink. MLB, a current source, feeds it twice the PTAT current, so that MS carries enough current for its transconductance to hold LIFT inside the loop where the followers carry nanoamps. MLB itself holds nothing.
- The bias line filter capacitor is held to VDD (F2).

The split below is printed by the dc bench on the extracted chain (``signoff sim signoff/boomr.toml dc --samples 0`` at each corner). The chain law is R_T I_D / U_T, and the other three factors are R_REF, U_T / V_R and 1/M. Against tt the chain law moves +15.5 % and -7.0 % on 1 Mohm and +4.7 % and -6.1 % on 10 Mohm (slow_cold and fast_hot), inside the plan's +/-10 % except on 1 Mohm at slow_cold, where element 1's MnB has 21 mV (the bias window of R1). The first cut's chain law moved +22.5 % / -16.8 % and +16.7 % / -25.5 %.

.. list-table:: dc bench, extracted chain
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - tz1_mohm / tz10_mohm
     - 0.936 / 9.69
     - 1.215 / 11.35
     - 0.763 / 7.99
   * - ratio
     - 10.35
     - 9.34
     - 10.47
   * - R_REF, 1 / 10 Mohm (kohm)
     - 32.18 / 308.3
     - 35.88 / 343.8
     - 28.31 / 271.1
   * - V_R / U_T, 1 / 10 Mohm
     - 2.513 / 2.372
     - 2.517 / 2.377
     - 2.509 / 2.363
   * - M, 1 / 10 Mohm
     - 0.1744 / 0.1762
     - 0.1722 / 0.1742
     - 0.1761 / 0.1780
   * - chain law, 1 / 10 Mohm
     - 12.76 / 13.15
     - 14.74 / 13.77
     - 11.87 / 12.35
   * - LIFT, 1 / 10 Mohm (V)
     - 0.051 / 0.161
     - 0.007 / 0.023
     - 0.209 / 0.329
   * - Z1, 1 / 10 Mohm (V)
     - 0.364 / 0.369
     - 0.453 / 0.372
     - 0.361 / 0.366
   * - G1, 1 / 10 Mohm (V)
     - 0.139 / 0.242
     - 0.028 / 0.099
     - 0.302 / 0.417
   * - V_DS of MnB in element 1, 1 / 10 Mohm (V)
     - 0.088 / 0.081
     - 0.021 / 0.076
     - 0.094 / 0.088
   * - V_DS of Mn in element 1, 1 / 10 Mohm (V)
     - 1.66 / 1.56
     - 1.59 / 1.52
     - 1.68 / 1.56
   * - least follower current, 1 / 10 Mohm (nA)
     - 358.1 / 19.10
     - 1854.0 / 196.49
     - 45.7 / 2.58
   * - largest bias inversion coefficient, 1 Mohm
     - 0.049
     - 0.044
     - 0.055

Attempts on the rows still missed
---------------------------------

Each attempt names the run that measured it. Attempts marked as diagnosis runs were run on copies of the netlists that are not in the repository.

.. list-table::
   :header-rows: 1
   :widths: 12 8 50 30

   * - row
     - attempt
     - what was tried
     - figure reached
   * - thd10
     - 1
     - First cut: N_f = 5, Mn's drain on VDD, no lift (thd bench, schematic with estimated loads). The earlier attempts on pair length, Mn and MnB length and self-cascodes are in R7.
     - 2.85 % at tt, 4.08 % at slow_cold, 2.04 % at fast_hot
   * - thd10
     - 2
     - Reworked element with the lift and N_f = 2, kept (thd bench, extracted chain)
     - 3.18 % at tt, 3.67 % at slow_cold, 3.20 % at fast_hot
   * - thd10
     - 3
     - Diagnosis run: Mn's drain held by a replica of Mn whose gate sits on M shifted up by an lvt PMOS follower, so Mn's V_DS no longer follows the supply or its own node, on the lift element (schematic without the estimated loads). Not kept: it adds four devices and an isolated p-well to every element, moves tz1 to 0.74 Mohm at tt, and leaves THD four times the row. Doubling the follower current (Mn and MnB twice as wide) changed THD by less than 0.01 % in another diagnosis run.
     - 1.95 % at tt, 2.03 % at slow_cold, 2.00 % at fast_hot
   * - thd10
     - 4
     - Ceiling, the analysis of the row (ceiling bench, a diagnosis stand-in): every follower replaced by an ideal level shift held at its own V_GS from the operating point, so that only the element law remains (extracted chain; the schematic gives the same within 0.002 points). The law misses the row at slow_cold and the channel can reach 0.5 % only with the law changed as well.
     - 0.537 % at tt, 0.735 % at slow_cold, 0.227 % at fast_hot
   * - thd10
     - 5
     - Every Mn drain on one rail referenced to OUT, an lvt PMOS follower 20/0.5 from B with a PMOS pull-up, Mn 220/0.5 (schematic, a working copy). Not kept: taking Mn's drain off VDD removes its drain-induced V_GS drop, which raises the pair's V_SG by 1, 5 and 10 mV at slow_cold, tt and fast_hot, so tz1 sits on its limit at fast_hot, and Mn's capacitance now between the chain and OUT takes bw10 at slow_cold to 11.1 to 13.0 kHz (14.5 to 16.0 kHz on the same schematic without the rail). The range ratio was 10.40, 9.72 and 10.32. Mn drains on B itself gave 0.64 / 0.62 / 1.09 %, but Mn's V_GS is negative at fast_hot, so its V_DS vanishes there. A rail from a follower 200/0.5 gave 0.95 / 0.93 / 1.06 % with tz1 0.615 and tz10 6.21 Mohm at fast_hot.
     - 0.956 % at tt, 1.454 % at slow_cold, 1.164 % at fast_hot
   * - thd10
     - 6
     - Element law (ceiling bench on the schematic, W/L near 300): pair 150/0.5 0.93 / 1.12 / 0.67 %, 184/0.7 0.37 / 0.40 / 0.48 %, 255/0.85 0.25 / 0.31 / 0.27 %, 360/1.2 1.12 / 1.32 / 0.50 %, 450/1.5 1.93 / 2.06 / 0.94 %. The law's HD2 changes sign between 0.85 and 1 um. Not kept: with today's follower the 255/0.85 pair gives 3.38 / 3.99 / 3.00 % on the channel, since its law no longer offsets the follower's compressive HD2, and pairs under 1 um widen tz's spread from slow_cold to fast_hot from 1.59 to 1.66 to 1.78, against the 1.86 that the tz1 row allows.
     - 0.25 % at tt, 0.31 % at slow_cold, 0.27 % at fast_hot for the law alone (255/0.85)
   * - thd10
     - 7
     - Split of the follower path (schematic, diagnosis): Mn's V_DS held ideally constant leaves MnB's drain path, about 1.4 points at tt, and Mn's drain path is the other 1.2 points. MnB at 800/4 gave 1.89 / 3.85 / 11.2 % with tz10 at 2.87 Mohm at tt. Mn 400/1 with MnB 200/1 gave 2.40 / 2.84 / 2.39 % with the ratio at 9.09 at slow_cold. A lift offset of n U_T ln 6 or ln 12 left THD within 0.3 points of today's.
     - 1.95 % at tt, 2.06 % at slow_cold, 2.04 % at fast_hot (Mn's V_DS held)
   * - thd10
     - 8
     - The rail of attempt 5 made real and retuned (schematic copies, diagnosis): follower MRF pfet_01v8_lvt 200/0.5 with its body on the rail, pull-up MRU pfet_01v8 240/1 mirrored from a 10/1 diode, C10 15 by 15 um, Mn at 200 to 260 um and 0.35 to 0.5 um. Best, Mn 240/0.35: tz1 0.916 / 1.206 / 0.736 Mohm, ratio 10.53 / 9.37 / 10.53, window_mnb 2.95 U_T at fast_hot, peak1 4.57 dB at slow_cold, bw10 16.8 kHz or more at slow_cold. Not kept: tz1 at slow_cold, window_mnb at fast_hot and the ratio at tt and fast_hot all move with Mn, and no Mn meets the three. A real follower's offset falls from 0.64 V at slow_cold to 0.49 V at fast_hot, which widens tz1's spread to 1.86 to 1.90 at L = 0.5 um against the 1.857 the row allows. An ideal rail whose offset grows with VDD narrows the spread to 1.41 to 1.67 but puts the ratio at 10.56 to 10.91 at fast_hot.
     - 0.779 % at tt, 0.842 % at slow_cold, 0.922 % at fast_hot (Mn 240/0.35)
   * - range_ratio
     - 1
     - First cut: no lift, Mpd at 2.7 U_T on 10 Mohm at fast_hot (dc bench, schematic with estimated loads)
     - 10.11 at tt, 9.63 at slow_cold, 9.05 at fast_hot
   * - range_ratio
     - 2
     - Lift holding element 1's Z on A (no offset), N_f = 2 (dc bench, schematic, a working copy not committed). Not kept: MnB's V_DS fell to 1.98 U_T at tt and 1.88 U_T at fast_hot, below the row window_mnb that the first cut met there.
     - 10.15 at tt, 9.46 at slow_cold, 10.27 at fast_hot
   * - range_ratio
     - 3
     - Lift target n U_T ln 2.5 below A, N_f = 2, PTAT trim at 5.2 um, kept (dc bench, extracted chain). N_f = 3 and 4 with the same lift gave 9.34 and 9.64 at slow_cold but 10.56 and 11.23 at fast_hot (schematic, working copies). The ratio's spread over the corners is 12 % against the row's 10 %, so no trim meets both ends.
     - 10.35 at tt, 9.35 at slow_cold, 10.47 at fast_hot
   * - range_ratio
     - 4
     - Elements 1 and 2 sized on their own, in schematic copies with element 1 and 2 as a subcircuit of their own (dc and ac benches, diagnosis). a1: pair 600/1 and Mn 400/0.5 in elements 1 and 2. a2: pair 1200/1 and Mn 800/0.5, which also moves the ratio up by 0.30 at tt and 0.29 at fast_hot. a3: pair 600/1 with Mpd 120/1, which gains at slow_cold by raising LIFT on 10 Mohm. a4: MnB 40/0.5 (N_f = 5) with MO1 and MO2 at 108/1, which moves LIFT only at tt. None kept, because every resizing moves the ratio at every corner by about as much as at slow_cold, so the spread stays 12 %, and bw1 falls below 150 kHz in a1 to a3.
     - a1 9.47, a2 9.57, a3 9.54, a4 9.33 at slow_cold; a2 10.65 at tt and 10.74 at fast_hot; a4 10.64 at tt
   * - peak1
     - 1
     - First cut, extracted chain (ac bench)
     - 1.27 dB at slow_cold, 50 nA
   * - peak1
     - 2
     - Reworked element, kept (ac bench, extracted chain)
     - 3.06 dB at slow_cold, 50 nA; 0.78 to 0.85 dB at fast_hot
   * - peak1
     - 3
     - C1 from 0.10 to 0.25 pF and 0.40 pF (diagnosis run on the schematic's devices with the extraction's wiring capacitors). The starved elements at slow_cold on 1 Mohm peak at the low input while the high input sets bw1, so C1 cannot serve both.
     - 1.69 dB with bw1 148.5 kHz; 0.87 dB with bw1 125 kHz (slow_cold)
   * - peak1
     - 4
     - The element 1 and 2 resizings a1 to a4 of range_ratio attempt 4 (ac bench, schematic copies, diagnosis; the unchanged schematic gives 1.45 dB there). The extraction peaks more than the schematic because its wiring makes the ladder lag (failures, "Schematic slower than its extraction"), so a cure that removes the lag must lower C1 and C10 with it.
     - a1 2.06 dB, a2 2.08 dB, a3 1.25 dB, a4 1.36 dB at slow_cold, 50 nA
   * - window_mnb
     - 1
     - First cut (dc bench, schematic)
     - 1.19 U_T at slow_cold on 1 Mohm
   * - window_mnb
     - 2
     - Reworked element, kept (dc bench, extracted chain). At slow_cold on 1 Mohm the lift rests on VSS and element 1's G is 28 mV, the bias window of R1.
     - 3.39 U_T at tt, 0.87 U_T at slow_cold, 3.17 U_T at fast_hot
   * - window_mnb
     - 3
     - N_f = 4 with the lift (dc bench, schematic, a working copy not committed)
     - 0.95 U_T at slow_cold on 1 Mohm
   * - window_mnb
     - 4
     - The element 1 and 2 resizings a1 to a4 of range_ratio attempt 4 (bias bench figures from a schematic copy). At slow_cold on 1 Mohm LIFT rests on VSS, so MnB's V_DS in element k is at most V(N_k) less the pair's V_SG, and only a wider pair lowers that V_SG. Elements 1 to 8 sit at 0.88, 1.16, 1.47, 1.79, 2.12, 2.46, 2.81 and 3.16 U_T, so 3 U_T needs the pair's V_SG about 50 mV lower in element 1, about 4.6 times the pair's width in elements 1 to 7, which moves the ratio and bw1 as above. a3 also took window_mnb at tt to 2.72 U_T. Not kept.
     - a1 1.28, a2 1.19, a3 1.34, a4 0.93 U_T at slow_cold on 1 Mohm
   * - psr
     - 1
     - Filter capacitor on VDD (psr bench, schematic)
     - -4.9 dB at tt, -3.4 dB at slow_cold, -6.5 dB at fast_hot
   * - psr
     - 2
     - The op-amp's input pair in an n-well on TAIL (schematic, a working copy not committed). Not kept: the pair is left 0.14 V of V_SD at fast_hot, A0 falls to 67 dB and the noise rises to 49 nV/rtHz.
     - about 30 dB less from the op-amp's path; the chain's paths then limit the row to 5 to 10 dB
   * - psr
     - 3
     - Reworked element with the lift, kept (psr bench, extracted chain)
     - -6.5 dB at tt, -3.7 dB at slow_cold, -7.8 dB at fast_hot
   * - psr
     - 4
     - The op-amp's input pair at 70/3 (210 um^2) in an n-well on TAIL, RS3 and RS4 shortened for about 50 mV and widened to 1.41 um, M6 in nfet_01v8_lvt so that the pair keeps 0.33 V of V_SD at fast_hot, CC 1.4 pF, kept (psr bench, extracted chain). The op-amp's path now stands about 30 dB below the total. A0 is 90.3 / 91.1 / 84.6 dB and offset sigma 1.15 mV at tt (30 samples). What is left is the chain: Mn's drains, the bias filter with the mirrors and the lift, and the extracted wiring of LIFT, G and PG to VDD.
     - 3.3 dB at tt, 15.4 dB at slow_cold, -1.6 dB at fast_hot

Findings during the rework
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R12
     - R_T had no factor split at the channel level, so the corner error could not be assigned to R_REF, the PTAT law, the distribution or the chain.
     - risks tz1, tz10 and function at the corners
     - The dc bench prints R_REF, V_R/U_T, M with its spread and the chain law on both ranges, and checks that they multiply back to tz (split_err_pct). On the first cut the chain law moved +22.5 % / -16.8 % on 1 Mohm and +16.7 % / -25.5 % on 10 Mohm (slow_cold / fast_hot) against the plan's +/-10 %, while R_REF moved +11.5 % / -12.0 %. The reworked chain's split is in the table above.
     - dc bench (rref, vr_over_ut, dist, chain_law, split_err_pct)
   * - R13
     - Supply ripple reaches OUT: psr bench worst about -6 dB at the three corners (10 Mohm, 100 kHz), against 20 dB.
     - misses the row psr
     - Not fixed. Paths at tt on 10 Mohm: the op-amp's input pair has its n-well on VDD and couples into IN through its gate (+3.5 dB at 100 kHz), the chain's Mn drains (-10.8 dB at 100 kHz) and the distribution mirrors (-17.3 dB at 1 kHz). The pair's well on TAIL removes about 30 dB of the op-amp's path but leaves the pair 0.14 V at fast_hot (A0 67 dB, 49 nV/rtHz), so the first stage needs re-biasing first. The chain's paths would then still limit the row to about 5 to 10 dB.
     - psr bench, row psr
   * - R14
     - make crossings, ota bench at fs and at ff, 0 C, 1.98 V: the start-up node SX stayed at 0.23 and 0.62 V, so MS2 kept pulling PB (140 uA against 116 uA of supply at ff, 0 C).
     - start-up device not off at the crossings
     - MS3 from 2 to 8 um wide. SX is at most 17 mV at all nine corners.
     - otastart bench, row ota_startup; make crossings
   * - R15
     - With the op-amp's Miller branch tied to D1 instead of D2 (a trial fault), the loop bench read 264 to 285 deg of phase margin at all three corners and the row passed, while the function bench's err_pct was 321 %.
     - a broken loop could pass pm1 and pm10
     - The margin reader refuses a loop whose phase leads its low-frequency value at unity gain.
     - measure test phase-margin-leading; planted fault small_miller_cap, caught by pm1 until it was aimed at the ota bench's row ota_pm (-25 deg at tt with the fault, 72 deg without)
   * - L1
     - G carries 133 fF of wiring on the extracted chain (40 fF to M, 36 fF to VDD, 30 fF to the two junction nodes, 20 fF to VSS) against the 25 fF estimate and R6's budget, so the follower tracks M less well.
     - risks thd10, peaking
     - Mn's p-well is at the rules' minimum and the metal on the source and drain strips is cut to stubs, which took G from 166 to 130 fF. Not reduced further.
     - wells bench; thd bench on the extracted chain
   * - L2
     - Deleting the estimated loads lowers the bandwidth, because the estimates were raising the ladder's response at high frequency: on the first cut's extracted chain bw10 at slow_cold was 14.98 kHz against 15 kHz.
     - risked bw10
     - The reworked chain has more R_T margin at slow_cold, and bw10 at slow_cold is 18.2 kHz on its extraction with C10 unchanged.
     - ac bench at slow_cold, extracted chain
   * - L3
     - The reworked chain peaked on its extraction at fast_hot (peak10 7.4 dB and peak1 2.7 dB at the high input) while its schematic showed none. A copy of the schematic's devices with the extraction's wiring capacitors (a diagnosis run) reproduced it (6.3 and 2.6 dB) and showed that LIFT picks up signal from the chain's G, M and N wiring: without LIFT's wiring capacitors the peaking halved, and with LIFT tied to VSS it vanished.
     - broke peak10 and peak1 at fast_hot
     - MLB feeds LIFT with twice the PTAT current (was half), so that MS's transconductance holds LIFT where the followers carry nanoamps. In the layout LIFT stays out of the pair row and off Mn, Mpd's gates lie under VSS plates, and M and G come down beside Mpd, which took LIFT's wiring to the G nets from 57.2 to 44.7 fF and to the M nets from 11.4 to 3.5 fF. The rest of the G coupling, about 5.5 fF an element, lies between MnB's own drain and source strips. On the extracted chain the ac bench then gives peak10 0 dB and peak1 0.78 to 0.85 dB at fast_hot. N_f = 4 or 5 also removed the peaking in the diagnosis copy but widened the ratio's spread (attempts above).
     - ac bench at fast_hot, extracted chain
   * - T1
     - signoff labels every figure "schematic" in spec/values.csv and in its row lines also where boomr_mepr was simulated as its Magic extraction (its cells.spice says "extracted by Magic").
     - the README's results table would name the wrong netlist
     - A tool row in signoff/pending. doc/results.tcl names the netlist from the configuration's layout keys instead.
     - signoff/pending (tool row)

Control block and top level
---------------------------

The control block was checked by its logic bench and reset test in Icarus, by the stock flow with timing at the slow and fast corners, and, on the top level, by the function bench with the block acting in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - RST_N drove the asynchronous clears of every flip-flop, so a release near a CLK edge could free the count's bits on different edges and put the first settle count off. The flow could only time the release as if the host met recovery and removal.
     - risked the first settle count after reset
     - A two-flop reset synchronizer: RST_N clears every flop at once, and the block leaves reset on the second edge after its release. RST_N then has a false path in the SDC. The flow bench gives 0.260 ns of worst slack at slow and 0.109 ns at fast, and the logic bench holds the release two edges later.
     - flow bench (rows flow_slack_slow, flow_slack_fast); logic bench
   * - C2
     - READY falls through gates from the RANGE pin, so its fall is bounded by a max delay and not by the clock. With READY's 4 ns output delay inside a 5 ns bound the block had 1 ns and missed by 0.04 ns after repair.
     - broke the flow's slack at slow
     - The bound is 0.4 of a period (8 ns) with the output delay inside it.
     - flow bench
   * - C3
     - Going to 1 Mohm, sel1m_r rose 17 clocks after sel1m_c instead of 16, because the count is cleared on the edge that raises sel1m_c.
     - select spacing one clock long
     - sel1m_r rises once the count reaches STEP_CLOCKS - 1. The logic bench checks the spacing exactly in each case.
     - logic bench (row logic)
   * - C4
     - The function bench on the top level with an analog clock took over 15 minutes a corner, because every clock edge that a bridge finds cuts back the whole circuit's time step.
     - CI time
     - The bench's clock is a logic source at the block's clock node, which the specification's rule on real source impedance and edges does not allow for clocks. It is written down as a waived point in the README. The clock reaches only the control block, whose timing the flow judges. The run takes 58 s at tt.
     - function bench (rows function_typical, function)
   * - C5
     - A photocurrent step 1 us after a RANGE edge rejected a time point at which the block had already moved SEL1M_R, and the Icarus interface stopped with a time reversal.
     - voided the function run
     - The photocurrent steps 100 us after each RANGE edge. A step of the channel that rejects a time point at a select move can still stop the run, and would show as a failed function run.
     - function bench

Model
-----

The model bench fits the real-number model at each corner and compares it with a separate transistor run. The figures are from ``signoff sim signoff/boomr.toml model`` at each corner on the extracted chain.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - M1
     - A ``.dc`` sweep of the model's two-channel deck took about a minute a point at tt, because every point fell back from Newton iteration to gmin or source stepping, so a full-swing sweep would cost about half an hour a corner.
     - model bench too slow for CI
     - The transfer comes from a 21 ms tran ramp, up and down in 10 ms each with 100 us steps, and the fit takes both directions so that the ramp's lag of about 0.3 nA on 10 Mohm cancels. The bench takes about two minutes of CPU a corner.
     - model bench at tt, slow_cold and fast_hot
   * - M2
     - A cubic fit of the ramp put the model's DC transimpedance 3.4 % above the transistors' on 1 Mohm at slow_cold (diagnosis run), over the model row's 3 %. The transfer bends most at low current, where the starved input elements set R_T (10 Mohm slope 12.2 Mohm at zero input against 9.7 Mohm from 5 to 45 nA at tt).
     - misses the row model
     - Seventh-order polynomial, K2 to K7 on each range. tz_err_pct is 0.20 % at tt, 0.27 % at slow_cold and 0.23 % at fast_hot. A fitted transfer that turns down before the top rail stops the bench.
     - row model; tests transfer-fit and rail-current-turns-down
   * - M3
     - An offset that every part shares passes the offset row, which judges the spread about the mean. An op-amp degeneration resistor RS4 drawn 13 um long against RS3's 11 um gives -6.2 to -8.7 mV at the three corners.
     - systematic offset unguarded
     - Our own row offset_systematic holds vos_mv from the model bench within 1 mV on both ranges at every corner (worst 0.43 mV, slow_cold), and the planted fault unmatched_degeneration draws RS4 at 13 um (20 um against 18 um since the op-amp's rework in W9, -4.1 to -4.2 mV at tt).
     - row offset_systematic; fault unmatched_degeneration
   * - M4
     - The fit first kept ramp points where IN sat within 0.5 mV of VREF. The op-amp's offset moves IN by as much, so the faulty copy stopped the bench ("the ramp has no positive current") instead of being judged, as any mismatch sample beyond 0.5 mV would have.
     - a crash in place of a catch
     - IN is compared with its own level at zero input.
     - test held-points; fault copy run
   * - M5
     - The model's THD at the THD row's drive differs from the thd bench by +3.7 %, +7.3 % and -9.7 % of its value at tt, slow_cold and fast_hot. The model's nonlinearity is static and its response has one pole.
     - linearity records on the model are approximate
     - Not fixed. The linearity records give the thd bench's figure beside the model's at each corner.
     - make linearity

Rework after the sign-off of the built channel
----------------------------------------------

The built channel's CI run and a diagnosis run on a scratch copy were reviewed by reading and by runs of the present benches. The attempts that these findings led to are in the attempts table above, with their figures at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - The follower's V_GS follows the element's common mode through Mn's drain on VDD and MnB's drain on G. thd10 is 3.18 / 3.67 / 3.20 % on the extraction, about 2.6 points above the law alone.
     - misses thd10
     - Not fixed. Mn's drains on an OUT-referenced rail reach 0.78 to 0.96 %, but Mn's drain-induced V_GS drop then leaves the chain, so tz1's corner spread, window_mnb at fast_hot and the ratio cannot all be met through Mn's size, and Mn's capacitance to OUT costs bw10 unless C10 shrinks (thd10 attempts 5 and 8). MnB's and Mn's drain paths are 1.4 and 1.2 points at tt (attempt 7).
     - thd bench; thd10 attempts 5, 7 and 8
   * - W2
     - With every follower held as an ideal level shift the law alone gives 0.537 / 0.735 / 0.227 %, so removing the follower path cannot meet the row at tt and slow_cold. The law with wells on the outer nodes is expansive and the follower path compressive.
     - bounds thd10
     - The ceiling bench prints it at every corner and is the row's analysis. A pair at 0.85 um brings the law to 0.25 to 0.31 %, but it widens tz1's spread and no longer offsets the follower's HD2, so it is kept for a follower path without common-mode dependence (thd10 attempt 6).
     - ceiling bench
   * - W3
     - At slow_cold on 1 Mohm LIFT rests on VSS. Every MnB but element 8's is under 3 U_T and the chain law rises 15 % against 5 % on 10 Mohm.
     - misses range_ratio, chain_ratio, window_mnb
     - Not fixed. Only a wider pair lowers the V_SG that bounds MnB's V_DS there, about 4.6 times in elements 1 to 7, and every element 1 and 2 resizing tried moves the ratio at every corner alike (range_ratio attempt 4).
     - bias and dc benches; range_ratio and window_mnb attempts 4
   * - W4
     - The schematic without wire loads is slower than its extraction at slow_cold (bw10 14.5 against 18.3 kHz, peak1 1.45 against 3.06 dB).
     - misleads schematic work on bw10 and peak1
     - Explained (failures, "Schematic slower than its extraction"): the extraction's ladder lags more and cancels part of C10's current at the band edge. Chain variants are compared on the chain's admittance, and a cure of peak1 that removes lag must lower C1 and C10 with it.
     - ac bench on both netlists at slow_cold
   * - W5
     - The startup bench takes its target from its own operating point, so a beta multiplier stuck at zero would rail OUT in the operating point and the transient alike and pass. The PTAT start-up device's leakage was printed and read by no row.
     - start-up proof incomplete
     - Our own rows startup_target (the settled OUT within 30 % of VREF + I R_nominal, 1.3 to 6.3 % at tt) and ptat_leak (at most 0.2 nA, 0.0008 to 0.0032 nA at the three corners).
     - rows startup_target and ptat_leak; test startup-target
   * - W6
     - CI took 38 min against the 30 min aimed at. The 30 mismatch samples of tz10_mismatch ran the whole dc bench (163 s each), and the Miller capacitor's fault reran the loop bench (about 6 min and 2.6 GB a corner).
     - CI time
     - The dc bench keeps only the transimpedance, with both channels on one drive so that one dc sweep of two points solves them (65 s). The window, inversion and split figures moved to the bias bench, which runs at the three corners only. The Miller capacitor's fault is aimed at our own row ota_pm from the ota bench (6 s). The old dc deck and the new one give the same tz10_mismatch on the same netlists (0.01914 at tt over the 30 samples, a scratch configuration run outside CI). The row moved from 0.0267 to 0.0191 with the op-amp's rework, which changed the op-amp's devices and so, we expect, the order in which the samples' draws reach the chain. This was not separated further.
     - dc and bias benches; fault small_miller_cap on row ota_pm; .ci/run on a clean clone at 615b59c took 22 min 14 s of wall time and 112 CPU-minutes on 8 cores, the faults 174 s
   * - W7
     - The pending row on signoff's probe mapping stood although the workaround served and nothing failed under it. The README's netlist column was written from configuration keys, not from what each run simulated.
     - records
     - The row is removed. doc/results.tcl and doc/crossings.tcl name the netlist from each run's cells.spice, where signoff marks a drawn cell "extracted by Magic".
     - tests netlist-schematic, netlist-extracted, netlist-missing, netlist-garbled, csv-netlist
   * - W8
     - At fs the followers carry 0.1 nA, bw10 falls to 0.44 kHz and thd10 to 11.7 %, because the pseudo mirror ties an NMOS current to a PMOS V_SG.
     - yield at the fs crossing
     - Not fixed in this rework. A floor current of about 1.5 nA from an NMOS mirror beside MnB would keep G tracking M there, at a cost in R_T that is not measured yet. The crossing stays in signoff/pending.
     - make crossings (not rerun in this rework)
   * - W9
     - Supply ripple reached OUT through about 1.2 pF of gate-to-well capacitance of the op-amp's 800 um^2 input device, whose n-well sat on VDD (-6.5 / -3.7 / -7.8 dB worst, 10 Mohm at 100 kHz). Each path was measured alone in diagnosis decks (own supply copy for each group, extracted chain, tt, 10 Mohm, 100 kHz, higher is better): the pair's n-well -3.2 dB, the chain's bias (MR, filter, mirrors, lift) 8.0 dB, Mn's drains 16.3 dB, G's wiring to VDD 20.1 dB, the rest of the op-amp 34.5 dB, the PTAT 65.7 dB. At fast_hot LIFT's wiring to VDD (282 fF) alone gives 8.4 dB.
     - misses psr
     - The op-amp's path is removed (psr attempt 4): the pair is 210 um^2 in an n-well on TAIL and the first stage is re-biased. The row stays open at 3.3 / 15.4 / -1.6 dB. Even with Mn's drains and the chain's bias mended, G's extracted wiring would hold 10 Mohm near 17 dB, so the chain's layout must change too.
     - psr bench; row psr (pending)
   * - W10
     - The input noise rose from 72.8 to 91.9 fA/rtHz at tt. Per-device .noise at 10 kHz (schematic): the lift loop adds 43.9 fA/rtHz (ML1, ML2, MI1, MI2 and MS give about 63 % of the added power), and Mpd and the distribution mirrors about 11 % each, as both carry more current since the lift took twice the PTAT current. The op-amp gives about 20 fA/rtHz, and removing its noise entirely would leave 90.7.
     - stretch row noise
     - Not fixed. The noise lies in boomr_mepr's lift loop, whose compensation was reworked in this pass (W12) without a change in its devices' sizes.
     - noise bench (stretch row noise): 92.9 fA/rtHz at tt after the op-amp's rework, and 78.4 fA/rtHz in the CI run at 615b59c once the lift loop's crossover had moved from 63 kHz to 2.4 kHz (W12). That fall was not analysed device by device
   * - W11
     - Comments disagreed with the circuit: the op-amp's pair was called weak-inversion while it runs near IC 2 to 4, RB was said to see U_T ln 4 where it sees about 2.4 U_T, and MLB was said to keep LIFT low-impedance, while only the loop holds LIFT.
     - records
     - Corrected in the schematics and this review. The ota bench prints the pair's inversion coefficient from a replica sweep (ic_pair 2.81 / 2.27 / 3.76). The distribution outputs at 54 um^2 against the plan's 80 um^2 are recorded under the reworked element.
     - ota bench (ic_pair)
   * - W12
     - The lift loop, with CC (2 pF) from R to VSS, had two high-impedance poles at R and LIFT and up to 72 dB of loop gain. On the extracted chain the liftloop bench gave pm10 42.8 deg at 62.8 kHz at tt, and pm1 17.1 deg at 623 kHz and pm10 3.7 deg at 82 kHz at fast_hot, above the 10 Mohm range's own bandwidth and near oscillation.
     - near oscillation at fast_hot
     - CC is a Miller capacitor from R to LIFT, 40 um by 40 um (about 3.1 pF), so the poles split, the crossover is the input pair's gm over CC, and above it MS holds LIFT like a diode. On the new extraction the margins are 88.7 to 92.6 deg and the crossovers 0.53 to 2.86 kHz on 10 Mohm and 10.5 to 22.0 kHz on 1 Mohm. peak1 at fast_hot fell from 0.78 to 0.85 dB to 0.53 to 0.77 dB, and the other ac, dc, bias, thd and startup figures moved by under 2 %. Our own rows lift_pm10, lift_fc10, lift_pm1 and lift_fc1 hold it, the 1 Mohm rows at tt and fast_hot, since at slow_cold on 1 Mohm LIFT rests on VSS and the loop does not act.
     - liftloop bench in signoff/boomr_mepr.toml (rows lift_pm10, lift_fc10, lift_pm1, lift_fc1)
   * - W13
     - READY rises after a fixed count; at slow corners with low supply the bias filter settles later.
     - records
     - Documents say READY marks the count, not a settled OUT.
     - no bench measures it
