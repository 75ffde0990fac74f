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
