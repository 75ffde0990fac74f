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
- Fix: fourteen nfet_01v8_lvt in series (W = 0.42 um, L = 20 um), gate at VDD. The corner is 660 Hz at tt, 876 Hz at slow_cold and 412 Hz at fast_hot.

## Filter capacitor with no model
- Seen: ngspice stopped with "could not find a valid modelname" for nfet_01v8 at L = 40 um.
- Cause: the kit's bins for the 1.8 V devices end at L = 20 um.
- Fix: the capacitor is 120 um by 20 um in six fingers.

## Label on a label in the chain schematic
- Seen: xschem exited with status 10 and shorted one filter device's source to the filter capacitor's gate.
- Cause: a new row of filter devices was placed where the capacitor's pin labels already stood.
- Fix: the capacitor was moved clear. The netlist rule now stops on any non-zero xschem status.
