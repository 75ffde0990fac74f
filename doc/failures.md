# Design failures

Each entry is a failure met while building the channel, with its cause and the fix that was kept. Figures name the bench, corner and netlist that gave them.

## Element pair at L = 0.5 um distorts too much
- Seen: the element bench (schematic, tt) gave 1.8% THD from the fitted element law for the 25 nA plus 20 nA drive, and 2.5% at L = 0.35 um.
- Cause: the squared term of the element law grows as L shrinks (drain-induced barrier lowering near V_DS = 0 and the pair's body factor), against the plan's expectation that 0.35 to 0.5 um is best.
- Fix: L = 1 um at W/L = 300. The element bench then gives 0.35% at tt, 0.46% at slow_cold and 0.33% at fast_hot.

## Bias filter nearly off
- Seen: the chain bench (schematic) gave a bias filter corner of 12.7 Hz at tt and 1.7 Hz at slow_cold, far below the intended 1 kHz, so start-up would have taken tens of milliseconds.
- Cause: the distribution reference is a pfet_01v8, whose V_SG is 0.86 V at 2 uA, so IBIAS sits near 0.94 V. The filter PMOS, gate at VSS and body at VDD, saw V_SG = 0.94 V against a body-raised threshold of 1.07 V.
- First fix, also failed: pfet_01v8_lvt filter devices gave 582 Hz at tt but still 12.5 Hz at slow_cold, where IBIAS drops to about 0.6 V.
- Second fix, kept for a while: fourteen nfet_01v8_lvt in series (W = 0.42 um, L = 20 um), gate at VDD. The corner was 660 Hz at tt, 876 Hz at slow_cold and 412 Hz at fast_hot on the 1 Mohm bias.
- It then failed on the other range. On 10 Mohm at fast_hot IBIAS rises to about 1.6 V, the NMOS filter's V_GS shrinks, and the corner fell to 128 Hz. The startup bench settled in 5639 us there against the 5000 us limit, with OUT creeping up for 5 ms.
- Fix: each filter device is now a transmission gate, an lvt PMOS (gate at VSS) beside each lvt NMOS. The corner is 516 to 930 Hz on both ranges at the three corners (mepr bench), and start-up takes at most 2573 us (startup bench).

## Filter capacitor with no model
- Seen: ngspice stopped with "could not find a valid modelname" for nfet_01v8 at L = 40 um.
- Cause: the kit's bins for the 1.8 V devices end at L = 20 um.
- Fix: the capacitor is 120 um by 20 um in six fingers.

## Label on a label in the chain schematic
- Seen: xschem exited with status 10 and shorted one filter device's source to the filter capacitor's gate.
- Cause: a new row of filter devices was placed where the capacitor's pin labels already stood.
- Fix: the capacitor was moved clear. The netlist rule now stops on any non-zero xschem status.

## Chain ladder peaks the transimpedance
- Seen: with C10 = 0.4 pF the ac bench (schematic) gave 2.4 dB of peaking on 10 Mohm at tt and 5.1 dB at fast_hot, and 6.4 dB on 1 Mohm at slow_cold, while the loop bench gave 88 deg of phase margin.
- Cause: the chain is an RC ladder. Its transfer admittance lags from about 30 kHz because each pair's gate capacitance hangs on G, which the follower only holds up to a few hundred kHz, and the junction wells add their estimated 140 fF. The sum of the ladder's current and C10's current then dips, so the transimpedance peaks.
- Fix: C10 = 0.82 pF and 0.92 pF in all on 1 Mohm. Peaking is now 0 dB on 10 Mohm and at most 0.64 dB on 1 Mohm, except 1.77 dB at slow_cold and 50 nA, where the first element starves (bias window). Bandwidth at slow_cold is 17.1 kHz on 10 Mohm against 15 kHz, so C10 cannot grow further.

## Follower moves with the common mode
- Seen: the thd bench gave 2.8 % at tt on 10 Mohm, against 0.35 % for the element law alone. V(M8) - V(G8) carried 4.3 mV at 1 kHz in phase with OUT.
- Cause: Mn (V_DS = VDD - V_G) and MnB (V_DS = V_G) both change current with their drain voltage, so the follower's V_GS, which is the pair's V_SG, rises with the element's common mode. Elements near OUT then lose resistance as OUT rises.
- Attempts: Mn and MnB at L = 1 um gave 2.0 % and at L = 2 um 1.6 % (W/L kept, tt). The 2 um devices would load every mid node with about 0.2 pF, so L = 0.5 um was kept.
- A self-cascode MnB (upper device 7 times the lower) cut bw10 to 14.4 kHz at tt, because its drain junction on G slows the follower. At 3 times it gave 1.45 % at tt, but the range ratio moved to 10.68, since the old ratio leaned on MnB's drain dependence, and peak1 rose to 3.5 dB at slow_cold.
- A self-cascode Mn with a 0.25 um top device gained little, and with a large 0.5 um top device the overlap on M gave 5 to 9 dB of peaking.
- None of these was kept. Not fixed.

## Transimpedance off target at typical
- Seen: the dc bench gave tz1 = 0.86 Mohm at tt with the distribution at 0.357 of the reference.
- Cause: the element's conductance at the chain's operating currents is 14 % above what the window bench's zero-current conductance suggested, because the element law's squared term is negative.
- Fix: the reference is 320 um wide against 100 um for each output (0.3125). tz1 is 0.98 Mohm and tz10 9.87 Mohm at tt.

## Op-amp
- A regular pfet_01v8 input pair needs V_SG of 1.0 to 1.5 V, so its sources would sit near 1.6 V. The pair and every PMOS current source are pfet_01v8_lvt.
- Simple stages gave 67 to 75 dB of gain, limited by the pair at V_SD of about 0.3 V and a short second stage. The pair is 4 um long and the second stage has a cascode.
- The input noise was 59 to 63 nV/rtHz, 90 % of it from the NMOS load mirror. The tail current went to 20 uA and the mirror is degenerated by res_high_po.
- With the degeneration, D1 rose and the lvt pair left saturation at fast_hot. The 4 um pair raised its V_SG enough.
- A systematic offset of -2 mV at fast_hot came from D1 sitting 0.1 V above D2. The load mirror is now lvt, which also lowered the noise to 16.5 nV/rtHz.
- GBW was 6.6 MHz at slow_cold with 3 pF. Cc is 2 pF with a 5.6 kOhm nulling resistor.
- In the op-amp bench, mismatch samples took 8 to 27 minutes because of `save all` and a 1 GH loop-breaking inductor that held the time step near 15 ns. Each sample now takes seconds.

## PTAT reference
- The resistor sees 2.36 to 2.51 U_T instead of U_T ln 8, because the model's body-effect coefficient is not n - 1. The units are 30.6 kOhm to give 2.0 uA.
- With the first core (W/L 53, IC near 0.1) the range ratio was 10.59 from the moderate-inversion term. The core was doubled to W/L 107 and a 1.96 kOhm trim was added above the ten units, giving 9.996 at tt.
- The start-up pull-up, gate on VSS, outran the kick device at 0.2 uA, so the current sat 30 % high on 10 Mohm. The pull-up's gate moved to the NMOS cascode bias.
- The output moved 1.9 % over the supply range through drain-induced barrier lowering in the 1 um PMOS mirror. Cascodes brought it to 0.1 %.
- A strong-inversion load diode in the bench put IPTAT at 0.44 V at slow_cold and collapsed the output cascode. The bench load is now a weak-inversion diode like the chain's reference.

## Power-up ringing
- Seen: a copy of the function bench (1 us ramp, filter capacitor on VSS) rang at about 1 MHz, OUT 0.02 to 0.55 V at tt and 0.03 to 0.69 V at fast_hot for 120 to 150 us, while the startup row passed.
- Cause: PG started at 0 V, so the chain's bias came down from far above nominal (Z1 0.85 V against 0.27 V). The loopbias bench gives a 1 Mohm phase margin below 45 deg above about 4.5 times nominal bias at tt and 2.5 times at fast_hot, and below zero at 100 times.
- Fix: the filter capacitor on VDD, so the bias rises from zero. The startup bench counts OUT's swings (row startup_swings: 0 to 5 now, 173 to 496 with the old capacitor).

## Supply ripple at OUT
- Seen: psr bench (schematic), worst -4.9 dB at tt, -3.4 dB at slow_cold and -6.5 dB at fast_hot (10 Mohm, 100 kHz) against 20 dB.
- Cause: the op-amp's input pair has its n-well on VDD and couples the supply into IN through its gate. The chain's Mn drains and distribution mirrors add -10.8 dB at 100 kHz and -17.3 dB at 1 kHz.
- Attempt: the pair's well on TAIL cut the op-amp's path by about 30 dB but left the pair 0.14 V of V_SD at fast_hot (A0 67 dB, 49 nV/rtHz). Not kept. Not fixed.

## Op-amp start-up device left on at the crossings
- Seen: ota bench at fs and at ff, 0 C, 1.98 V: SX at 0.23 and 0.62 V, startup_ok 0, and 24 uA of extra supply current at ff, 0 C.
- Cause: the pull-up MS1 (lvt) outran the pull-down MS3 (W = 2 um) where the NMOS is slow against the PMOS or NB is low.
- Fix: MS3 at W = 8 um. SX is at most 17 mV at all nine corners (row ota_startup).

## Inversion coefficient from gm/Id with an assumed slope factor
- Seen: the dc bench (schematic) printed ic_n1 = -0.0095 at tt, ic_nb1 and ic_n1 negative at fast_hot, ic_pd1 = 0.65 and ic_ptat1 = 0.149 at tt, against 0.028 for the core from the ptat bench.
- Cause: IC from gm/Id is very sensitive to n, and the kit's slope factors are 1.27 (pfet_01v8), 1.35 (nfet_01v8_lvt), 1.40 (pfet_01v8_lvt) and 1.43 (nfet_01v8) rather than 1.4. A normalized gm/Id above one gives a negative IC.
- Fix: one replica per device role, with I_spec per square from its own sweep. The dc bench gives ic_ptat1 = 0.0284 at tt, as the ptat bench does.

## DC sweep of the channel deck is slow
- Seen: the first replica sweep, a 900-point dc sweep in the dc deck, took 5 min 44 s at tt, with gmin stepping at every point.
- Cause: Newton iteration from the previous point does not converge in boomr_ptat. On copies, moving MS and MS2's gates off the kick node, or deleting C1 to C7, each removed it. The root cause is not established.
- Fix: the replica sweep is a 1 s ramp in tran that reads each replica's own drain current. The ptat bench still sweeps in dc.

## Weak-inversion slope read from an ammeter
- Seen: the lvt PMOS replica gave n = 1.436 from its drain source's current but 1.403 from its own [id].
- Cause: in dc the ammeter also carries gmin current (about 0.5 pA against 27 pA at V_SG = 0), and in tran it carries capacitive currents. The lvt devices' ln(I) slope keeps rising below V_GS = 0, so a sweep that starts at 0 V reads its end point.
- Fix: the device's own [id], swept from -0.4 V.

## PMOS diffusion read back as p-tap
- Seen: Magic's full DRC on the first GDS gave 530 errors (p-tap spacing to n-well, nwell.4) around every PMOS.
- Cause: the device cells were generated without their own wells so that tight shared wells could be drawn above them, and Magic's GDS reader decides per cell whether p-diffusion is a transistor or a p-tap.
- Fix: the script flattens the cell before writing the GDS.

## Latch-up taps in the junction wells
- Seen: a 78 um junction well with taps at its ends only breaks LU.3 (15 um to an n-tap). The first taps, under end strips, stuck out of the well (diff/tap.10, nwell.1), and taps 0.36 um apart made notches (nwell.2a, hvi.5).
- Fix: a tap 0.27 um under every tenth body strip and at the well's ends, each in a small bump of well.

## Device cell made after the build cell was loaded
- Seen: DRC errors around the origin from one capacitor finger.
- Cause: magic::gencell_makecell leaves the new cell loaded, so later painting went into the device cell.
- Fix: every device cell is made before the build cell is loaded.

## Fringe capacitance of the strip metal
- Seen: the first extraction put 169 fF on each junction node, 166 fF on Gk and 110 fF on Mk, most of it between the contact strips and the gates.
- Fix: metal 1 on each source and drain strip is cut to a stub where its bus via lands. The nodes went to 137.6, 130 and 72.6 fF.

## Device probes void on the extracted chain
- Seen: with boomr_mepr's layout in signoff/boomr.toml, the dc bench stopped on "no such device m.x1c.xchain.xe1.xmnb" and the thd bench on "vector x10c.xchain.xe8.m is not available".
- Cause: the extraction renumbers devices, and inner-net probes are rewritten to the extracted names only where the drawn cell sits at the deck's top, not inside boomr_channel.
- Fix: the two decks instantiate the channel's cells at their top level and take device figures from node voltages and replicas.

## Equal drain voltages by construction
- Seen: with Mn's drain held at exactly twice V_G by an ideal source (a diagnosis copy, not in the repository), the dc bench's operating point settled with every G at about -5 mV and both follower devices off, tz10 at 0.08 Mohm.
- Cause: with equal V_DS both devices carry zero current at G = 0 whatever M is, so the construction has a zero-current solution, which the operating point finds although it is unstable.
- Fix: not built. The element holds V_DS alike where it matters (the lift below) instead.

## Lift referenced to element 1's G
- Seen: with the lift regulated to G1 less a PTAT offset, the dc bench found a second state with LIFT, every G and Z at VDD and the pair off (tt and slow_cold).
- Cause: G1 follows LIFT through MnB when the pair turns off, so the loop L = G1 - c has a state at the rail.
- Fix: the lift regulates element 1's Z against A. LIFT moves Z1 by one follower's gain and no G is in the loop.

## Lift with MnB's body on VSS
- Seen: tz10 rose from 9.9 to 31 Mohm at tt once LIFT rose to about 0.1 V.
- Cause: MnB's source rose with its body left on VSS, so body effect cut the follower current to a third. Mpd's gate on LIFT then no longer matches MnB's V_GS.
- Fix: MnB in its own p-well with its body on LIFT.

## Lift amplifier with a starved input pair
- Seen: the first lift amplifier (lvt PMOS pair, nfet_01v8 load at L = 2 um) held LIFT at G1 rather than 0.1 V below it, and MnB had 1 to 4 mV of V_DS at tt.
- Cause: the load diode's V_GS (0.5 V at nanoamps) sat above the lvt pair's tail (about 0.5 V), so the pair had no V_SD.
- Fix: pfet_01v8 pair, whose higher V_SG lifts TAIL near 1 V, over an lvt NMOS load.

## Lift loop oscillation
- Seen: a diagnosis bench (not in the repository) of power-up and a current step showed LIFT swinging 0.36 V peak to peak at about 160 kHz on 10 Mohm at tt, and OUT 64 mV.
- Cause: the loop had three poles of like size: the amplifier's output, LIFT (eight Mpd gates and MnB sources) and Z1 behind Mpd. The tail was a sixteenth of the reference current.
- Fix: tail at 1/80 of the reference, a 2 pF MIM capacitor on the amplifier's output, and half the PTAT current fed into LIFT so that MS keeps its gm where the followers carry nanoamps. The same bench then settles to under 0.1 mV after a step at all three corners, and the startup bench settles in 974 to 2208 us.

## Phase margin above 180 deg
- Seen: with the op-amp's Miller branch tied to D1 instead of D2 (a trial fault), the loop bench read 264 to 285 deg of phase margin at all three corners and the row passed, while the function bench's err_pct was 321 %.
- Cause: the loop's phase led its low-frequency value at unity gain, and the margin was taken as 180 deg plus that phase.
- Fix: the margin reader refuses a loop whose phase leads at unity gain (test phase-margin-leading).

## Replica currents on the extraction
- Seen: dc bench on the extraction of the chain as drawn before the lift. Replicas that carry one current in the chain disagree: Mpd against its mirror output by +0.85 % and +1.09 % at slow_cold and -0.71 to -0.78 % at fast_hot, Mn against MnB by up to 0.7 %, within 0.08 % at tt. On the schematic they agree within 1e-4.
- Cause: not established. The replicas copy the schematic's whole-device lines, while Magic extracts one device per finger.
- Fix: none. Replica currents on the extraction are read as good to about 1 % at slow_cold and fast_hot.

## LIFT rail too short
- Seen: LVS left element 1's and element 8's outer MnB wells as separate nets.
- Cause: the rail had been drawn from the lift block's column to element 8's LIFT column, short of both outer wells.
- Fix: the rail spans from element 1's left LIFT well to element 8's right one.

## Metal 3 island under minimum area
- Seen: the metal 3 island under R's via3 was 0.38 by 0.33 um and failed m3.6 in KLayout and met3.6 in Magic.
- Fix: a 0.5 by 0.6 um pad.

## Reused coordinate variable in the layout script
- Seen: 51 kinds of DRC error and an LVS short of A to VSS after the lift block was added.
- Cause: a coordinate variable was reused in the lift block, which put the TAIL well over the load mirror.
- Fix: the load mirror's edge is kept in its own variable.

## Wide metal 2 beside the Z track
- Seen: 16 DRC errors in each deck at the Mpd devices (m2.3ab in KLayout, met2.3b in Magic).
- Cause: the VSS plates over Mpd are wider than 3 um, so metal 2 beside them must keep 0.28 um, and they were drawn 0.2 um from the Z track.
- Fix: the plates keep 0.3 um from the Z track.

## Metal near Mpd's gates couples to LIFT
- Seen: once Mpd's gates were contacted below the row and the M track was replaced by a metal 3 bridge above the G track, LIFT's extracted capacitance to the M nets rose from 7.05 to 7.87 fF.
- Cause: Magic takes fringe capacitance from a wire's edge to lower layers several um away. Mpd's gates form an 8 by 10 um poly area on LIFT.
- Fix: VSS plates in metal 2 over Mpd's gates on either side of the Z track. The M nets then carry 3.5 fF to LIFT in all.

## Peaking at fast_hot on the extracted chain
- Seen: with the lift and MLB at half the PTAT current, the ac bench on the extracted chain gave peak10 up to 7.4 dB and peak1 up to 2.7 dB at fast_hot, where the schematic showed none.
- Cause: LIFT picks up signal through wiring from the chain's G, M and N nets, and on 10 Mohm at fast_hot its impedance is set by MS alone. A copy of the schematic's devices with the extraction's wiring capacitors reproduced the peaking and lost it with LIFT tied to VSS.
- Fix: MLB at twice the PTAT current and LIFT's rail kept off the signal wiring. The ac bench on the extracted chain gives peak10 0 dB and peak1 0.78 to 0.85 dB at fast_hot.

## Sign-off runs killed for memory
- Seen: in a CI run beside the crossings and mismatch targets, ngspice stopped with exit code -9 on the ac bench at slow_cold and the loop bench at fast_hot, and the kernel's log named the out-of-memory killer. The planted fault then read pm1 as failing without the fault.
- Cause: an ac or loop run holds six channels with the extracted chain, up to 2.9 GB each even with only the written nodes saved, and eight sign-off runs beside four corner runs outran the machine's 24 GB.
- Fix: the ac and loop benches save only the nodes they write, and make check runs sign-off six runs at a time. The corner targets are run apart from CI.

## READY's bound left the control block 1 ns
- Seen: in the first run of the stock flow on the control block, with a 5 ns max delay from RANGE to READY, timing repair after the clock tree stopped at -0.044 ns on READY (RSZ-0062 in the CTS log), and the flow's final report gave -0.04 ns.
- Cause: OpenSTA counts an output's external delay inside a set_max_delay that ends at that output, so READY's 4 ns output delay left 1 ns for the input buffer, the comparison gates and the output buffer into 50 fF. The routed path took 1.04 ns at the slow corner.
- Fix: the bound is 0.4 of a period (8 ns) with READY's output delay inside it, which leaves the block 4 ns. The path has 2.19 ns of slack at the slow corner and 3.32 ns at the fast corner after the flow (flow bench, routed layout).

## Resistor select one clock late
- Seen: the logic bench (`tclsh bench/logic/run.tcl`, the control block as first committed) gave 4 failures in 5822 checks. Going to 1 Mohm `sel1m_r` rose 17 clocks after `sel1m_c`, and after a reversed change and after a pulse across one edge it rose 19 clocks after the sampling edge instead of 18.
- Cause: the count is cleared on the edge that raises `sel1m_c`, and `sel1m_r` waited for the count to reach STEP_CLOCKS, one edge more than the 16 clocks that the plan gives.
- Fix: `sel1m_r` rises once the count reaches STEP_CLOCKS - 1. The bench then gives 0 failures.

## Model output held at zero
- Seen: the channel model with its inputs set at declaration and never moved gave OUT = 0 V after 200 us, where its transfer gives 0.85 V.
- Cause: the model's `always @*` blocks run only when an input changes, so the time constant and the DC target stayed at zero and the output pole copied zero every step.
- Fix: the testbench applies the photocurrent and lowers reset at 200 ns, so both blocks run. The model itself is not changed here. With `always_comb` its blocks would also run at time zero.

## Reset test flagged known outputs
- Seen: the first reset test reported 12684 failures in 12687 checks, each printing all three outputs as 0.
- Cause: Icarus 13 returns 1 from `$isunknown` on a concatenation of known bits (`{a, b, c}` with all three at 0), while it reads a single bit or a vector variable correctly.
- Fix: each output is tested on its own, and the test first checks its detector on x, z, 0 and 1, so a detector that never fires cannot pass it.

## Edge count read at the edge
- Seen: a first run of the logic bench reported "the RANGE pulse spanned a clock edge" for pulses that lay between edges.
- Cause: the pulse task read the bench's edge counter right after waiting for a rising edge, in the same time step as the increment, so it read the count before or after the increment depending on process order.
- Fix: the counter is read after the pulse's start delay, away from any edge. The bench's other reads of the edge counter are made 1 ns or more after an edge.

## Control block silent in d_cosim
- Seen: a first top level ran the control block through a wrapper with one input vector and one output vector. In a small deck of bridges and sources the wrapper's outputs stayed at 0 for 6 ms, while a pass-through module in the same wrapper form followed its inputs, and a counter with its clock taken from a bit of the input vector also stayed at 0.
- Cause: not found. Clocked logic whose clock was one bit of a vector port never ran under ngspice's Icarus interface, and the same counter with scalar ports did.
- Fix: the top level instantiates `boomr_range_ctrl` itself, with its scalar ports, and the ngspice instance groups them as one input vector and one output vector. Icarus takes the timescale from a one-line file that the Makefile writes ahead of the RTL.

## Function bench on the top level took over 15 minutes
- Seen: the function bench on the top level, with a 1 MHz pulse clock of 5 ns edges through a bridge, had not finished after 15 minutes of CPU at tt, where the bench on the channel alone took 67 s (5394 time points). A sine clock with a 0.25 us step limit still took 171 s for 0.8 ms, with 3041 of 7974 time points rejected.
- Cause: ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present, every corner of a pulse source is a breakpoint, and every clock edge that a bridge finds between two time points cuts back the step of the whole circuit. A small deck of the clock, the bridges and the block took 30 time points and 2 rejected steps a clock period. Without a step limit the bridge missed clock periods, and READY never rose.
- Fix: `set xtrtol=7` keeps the other benches' trtol, and the clock is a logic source (d_osc) at the block's clock node, so clock edges are events that the channel's time steps do not see. The run takes 58 s at tt. RST_N and RANGE still come through their source impedance and kit buffers.

## Time reversal in the Icarus interface
- Seen: the function bench with the logic clock printed six "time reversal in Icarus Shim VPI" errors 2.5 us after RANGE fell at 4.9 ms, which voids the run, although its readings were right.
- Cause: the photocurrent stepped 1 us after the RANGE edge. Its transient rejected the time point at which the control block had already moved SEL1M_R, and Icarus cannot go back in time.
- Fix: the photocurrent steps 100 us after each RANGE edge, clear of the select moves.

## DC sweep of the model's channel pair
- Seen: the model's first sweep deck, a `.dc` of the photocurrent in 5 nA steps on two channels, took about a minute a point at tt. Each point failed Newton iteration from the previous one and dynamic gmin stepping, and ended in true gmin or source stepping. One operating point of the pair takes 17 to 25 s (about 2500 iterations of dynamic gmin stepping), and itl1 = 5000 did not let Newton converge from zero.
- Cause: the one in "DC sweep of the channel deck is slow". Newton iteration does not converge from a nearby point.
- Fix: the model bench takes the transfer from a 21 ms ramp in tran with 100 us steps (about 40 s), and runs three operating points in all.

## Ramp too fast for the 10 Mohm range
- Seen: with the ramp up and down in 2.2 ms each (diagnosis runs of the sweep deck, not kept), the rising and falling branches of OUT on 10 Mohm lay up to 16 mV apart, and the fitted 10 Mohm slope from 5 to 45 nA moved by 1.4 % between polynomial orders at tt.
- Cause: OUT lags the photocurrent by the loop's time constant, about 9 us on 10 Mohm, which is 1.6 nA at 180 nA/ms.
- Fix: 10 ms each way (30 nA/ms on 10 Mohm), with both directions in the fit, so the lag of about 0.3 nA cancels. The fit residual on 10 Mohm is 1.5 to 2.9 mV rms.

## Recovery from the rails in the ramp
- Seen: at slow_cold, 3 uA on 1 Mohm took IN to -0.5 V, and OUT overshot by several mV when the loop took hold again on the falling branch. A ramp that began with a reverse current (diagnosis run at tt) left the 10 Mohm range at the bottom rail until the photocurrent had risen to about 28 nA, while IN sat near 2 V.
- Cause: once OUT is at a rail, the photocurrent charges IN's 10 pF away from VREF, and the loop holds again only after IN has come back.
- Fix: the ramp reverses the current only at its end, for the bottom rail, and the fit keeps a point only where IN has stayed within 0.5 mV of its level at zero input for 100 us.

## Fit points judged against VREF
- Seen: with the planted fault in RS4 applied to a copy, the model bench stopped at tt with "the ramp has no positive current" instead of printing the offset.
- Cause: the fit kept a point only where IN sat within 0.5 mV of VREF, and the op-amp's offset of -7 mV moved IN by as much. A mismatch sample with more than 0.5 mV of offset would have stopped the bench the same way.
- Fix: IN is compared with its own level at zero input (test held-points). The faulty copy then gives vos_mv of -7.3, -6.4 and -8.7 mV at tt, slow_cold and fast_hot, and tz_err_pct of 0.16 to 0.30 % (model bench, extracted chain).

## Polynomial order of the model
- Seen: fits of the final ramp at each order (diagnosis runs): a cubic put the model's DC transimpedance 3.4 % above the transistors' on 1 Mohm at slow_cold, over the model row's 3 %, and gave a static THD of 2.6 % on 10 Mohm at tt against 3.18 % from the thd bench. The fifth order left errors up to 1.05 %.
- Cause: the transfer bends most within the first 50 nA on 10 Mohm (slope 12.2 Mohm at zero input against 9.7 Mohm from 5 to 45 nA at tt), where the starved input elements set R_T, and the same polynomial has to follow the compression towards the top rail.
- Fix: the seventh order (K2 to K7 on each range). The model bench gives tz_err_pct of 0.20 % at tt, 0.28 % at slow_cold and 0.24 % at fast_hot.

## Schematic slower than its extraction
- Seen: the ac bench at slow_cold gave bw10 14.52 kHz and peak1 1.45 dB on the schematic, against 18.26 kHz and 3.06 dB on the extracted chain. The DC transimpedances agree within 0.3 % (1.416 against 1.419 Mohm at 50 nA, 13.64 against 13.68 Mohm at 5 nA).
- Cause: the extraction's chain lags more, it is not faster. A diagnosis deck of the chain alone (not in the repository) read its transfer admittance from B to A. On 10 Mohm at 16 kHz it lags 6.8 deg on the schematic against 16.9 deg on the extraction, and on 1 Mohm at 158 kHz 42 deg against 54 deg. The wiring capacitance on the inner nodes delays the ladder's current, which cancels part of C10's current at the band edge, so the -3 dB point moves up and the 1 Mohm response peaks. One effective feedback capacitance of 0.90 pF with each chain's measured admittance reproduces both bw10 figures.
- Fix: none in either netlist, since neither is wrong. Schematic and extraction are compared on the chain's admittance, not on bandwidth. bw10 at slow_cold is met through the ladder's lag, and a lag-free chain would give 13.0 kHz from R_T C10, so any cure of peak1 that removes the lag must lower C1 and C10 with it.

## Supply ripple through the chain after the op-amp's well moved
- Seen: with the op-amp's input pair in an n-well on its tail, the psr bench still gives 3.3 dB at tt and -1.6 dB at fast_hot on 10 Mohm at 100 kHz (extracted chain), against 20 dB.
- Cause: the op-amp's path now stands about 30 dB below the total, and the rest enters through the chain. Measured alone at fast_hot (diagnosis decks, each group on its own supply copy): the bias devices 1.4 dB, LIFT's wiring to VDD (282 fF) 8.4 dB, Mn's drains 15.0 dB, PG's wiring 16.2 dB and G's wiring 17.1 dB.
- Fix: none yet. Mn's drains off VDD and a quieter bias line are the next steps, and G's and LIFT's wiring to VDD must shrink in the layout.

## Lift loop near oscillation
- Seen: the liftloop bench on the extracted chain gave pm1 17.1 deg at 623 kHz and pm10 3.7 deg at 82 kHz at fast_hot, and pm10 42.8 deg at tt. A diagnosis copy of the schematic with the loop broken at MS's gate agreed (8.5 to 10.7 deg on 10 Mohm at fast_hot).
- Cause: R and LIFT were two high-impedance poles, with CC (2 pF) from R to VSS, and the loop gain reaches 72 dB at fast_hot, where the followers carry the least current.
- Fix: CC as a Miller capacitor from R to LIFT, 40 um by 40 um (about 3.1 pF). The liftloop bench then gives 88.7 to 92.6 deg at 0.53 to 22 kHz. In the layout Z1 passes under the plate, now on LIFT, in metal 1 beneath a VSS plate, so LIFT's coupling to Z1 stays at 7.3 fF.
