# BOOMR

BOOMR is a dual-range photocurrent readout for the monitor photodiodes of an optical transceiver lane, in SKY130 at 1.8 V. It converts a few nanoamps to half a microamp into a voltage with 1 Mohm or 10 Mohm of transimpedance. The feedback element is a chain of eight pseudo-resistor elements whose resistance follows a PTAT bias current, so the range pin switches one resistor in the bias reference and nothing large sits in the signal path.

```
                 +----------- C10 / C1 (boomr_cfb) -----------+
                 |                                            |
 photodiode  IN -+-- A [ boomr_mepr: 8 elements, mirrors ] B --+-- OUT --> next stage (5 pF)
 I_PD || 10 pF   |               ^ IBIAS                       |
                 +-- INM [ boomr_ota ] OUT --------------------+
           VREF ---- INP
                           [ boomr_ptat ] <-- SEL1M_R      SEL1M_C --> boomr_cfb
```

The photodiode cathode sits on IN at VREF (0.4 V), the photocurrent leaves IN, and OUT rises to VREF + I_PD R_T.

## Blocks

| cell | source | ports | function |
|---|---|---|---|
| `boomr_ota` | `xschem/boomr_ota.sch` | VDD VSS INP INM OUT | two-stage Miller op-amp, lvt PMOS input pair, own beta-multiplier bias with start-up |
| `boomr_mepr` | `xschem/boomr_mepr.sch`, drawn by `layout/boomr_mepr.tcl` | A B IBIAS VDD VSS | eight elements (`xschem/boomr_element.sch`), their distribution mirror and its filter, and the lift block that sets LIFT |
| `boomr_ptat` | `xschem/boomr_ptat.sch` | VDD VSS SEL1M IPTAT | weak-inversion beta multiplier, K = 8, ten res_high_po units with nine shorted on 1 Mohm |
| `boomr_cfb` | `xschem/boomr_cfb.sch` | IN OUT VREF SEL1M VDD VSS | C10 (0.82 pF) always in, 0.10 pF more on 1 Mohm, in cap_mim_m3_1 |
| `boomr_channel` | `spice/boomr_channel.spice` | VDD VSS VREF IN OUT SEL1M_C SEL1M_R | the four cells |

SEL1M high selects 1 Mohm. The channel benches other than the function bench drive SEL1M_C and SEL1M_R together from a RANGE pin through two kit inverters (`bench/harness.spice`), with the photodiode capacitance, VREF through 1 kOhm and the 5 pF load. The function bench runs the top level with the control block acting.

## Control block

`boomr_range_ctrl` (`rtl/boomr_range_ctrl.sv`) drives the two selects from the RANGE pin on the 1 MHz housekeeping clock and tells the host when the settle count after a change has run.

| port | direction | function |
|---|---|---|
| `clk` | in | housekeeping clock, 1 MHz |
| `rst_n` | in | reset, active low, asserted at once and released through a two-flop synchronizer |
| `range_req` | in | RANGE pin, high asks for 1 Mohm |
| `sel1m_c` | out | adds the 1 Mohm range's capacitor (SEL1M_C) |
| `sel1m_r` | out | selects the 1 Mohm bias current (SEL1M_R) |
| `ready` | out | high once both selects are on the range that RANGE asks for and the settle count has run |

| parameter | default | function |
|---|---|---|
| `STEP_CLOCKS` | 16 | clocks by which `sel1m_c` leads `sel1m_r` going to 1 Mohm |
| `SETTLE_CLOCKS` | 2048 | settle count (2 ms) |

The safe state during a change is the large capacitor with the large resistor, so the capacitor is in whenever the bias current is moving.

- RANGE passes a two-flop synchronizer. The first select moves two clock edges after the edge that samples the new level.
- Going to 1 Mohm, `sel1m_c` rises first and `sel1m_r` follows exactly 16 clocks later.
- Going to 10 Mohm, `sel1m_r` falls first and `sel1m_c` falls after the settle count, 2049 clocks later.
- `ready` rises 2048 to 2052 clocks after the edge that sampled the new level, once both selects are on the new range.
- `ready` falls combinationally as soon as RANGE differs from the settled range, before any clock edge.
- A change that arrives during another one restarts the count from the selects as they are. `sel1m_r` is never high while `sel1m_c` is low.
- Reset selects 10 Mohm (both selects low) and holds `ready` low. The block leaves reset on the second clock edge after RST_N rises, and `ready` rises about 2052 clocks after the release.

A RANGE pulse that falls between two clock edges starts nothing, and `ready` returns with the pin. A pulse that spans one edge runs as two changes, and `ready`, which returns with the pin, falls again on the edge that moves the first select.

`make logic` runs the control block's bench (`tclsh bench/logic/run.tcl`, the row logic). It compiles two testbenches with `iverilog -g2012`, runs them with vvp and prints `failures = N`, the sum of their failed checks. It exits non-zero when a compile or a run fails or a testbench prints no result line. The testbench `bench/logic/boomr_range_ctrl_tb.sv` drives the real-number model's selects from the block, with a photocurrent on the model's input, and covers power-up, a change in each direction, a RANGE pulse between edges on each range, changes reversed before and after `sel1m_r` moves in both directions, a pulse across one edge, and a reset on 1 Mohm. It holds the block to these rules:

- `ready` is low 1 ns after RANGE moves away from the settled range (once 5 ns before a clock edge), and high 1 ns after a pulse between edges ends.
- While `ready` is high, both selects equal RANGE. `sel1m_r` is never high while `sel1m_c` is low.
- The first select moves two edges after the sampling edge, and `sel1m_r` rises exactly 16 clocks after `sel1m_c`.
- `sel1m_c` falls no sooner than 2048 clocks after `sel1m_r` fell, and before `ready` rises.
- `ready` rises 2048 to 2052 clocks after the sampling edge, and is high whenever RANGE has been steady for longer.
- At the edge on which `ready` rises, OUT is within 1 % of the swing from the model's own DC transfer on that range. This holds on the model, which has no bias filter. The slope between 5 and 45 nA on 10 Mohm and between 50 and 450 nA on 1 Mohm is within 1 % of the model's, read 20 time constants of the output pole after each step.

The reset test `bench/logic/boomr_range_ctrl_reset_tb.sv` fails on any unknown or floating output. It checks every output 1 ns after each rising edge and at each falling edge, in reset (with RANGE moved during reset) and for 2100 clocks after it, with RANGE low, then high, then low again. `tests/logic.test` checks the result reader and the runner's refusal of a failed compile or run.

## Top level

`spice/boomr.spice` is the whole circuit: the channel and the control block. The block runs inside ngspice through d_cosim and Icarus, compiled by `make cosim` into `build/cosim/boomr_range_ctrl.vvp`. Its selects and READY leave the bridges through kit buffers (sky130_fd_sc_hd buf_2), so every edge that reaches the channel comes from a kit cell, and RST_N and RANGE enter through kit buffers (buf_1). CLK is a logic node.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | in | 0.4 V reference |
| IN | in | photodiode, up to 10 pF |
| OUT | out | VREF + I_PD R_T into up to 5 pF |
| RANGE | in | high asks for 1 Mohm |
| CLK | in | 1 MHz housekeeping clock |
| RST_N | in | reset, active low, selects 10 Mohm |
| READY | out | high once both selects are on the range that RANGE asks for and the settle count has run |

The function bench runs the top level from a 1 us supply ramp with reset held for 50 us. It reads OUT at two inputs on 10 Mohm after READY, changes RANGE to 1 Mohm, reads two inputs after READY rises again, changes back and reads again. The post script fails the run when READY does not rise between a change and the first reading of the new range. The clock is not fed through a source impedance with real edges, as the benches' other inputs are. It is a logic source (d_osc, 1 ns edges) at the block's clock node, because an analog clock through a bridge cut back the whole circuit's time step at every edge and the run took over 15 minutes a corner (see `doc/failures.md`). The clock reaches only the control block, whose timing is judged by the flow. The photocurrent steps 100 us after each RANGE edge, since a rejected time point after the block has moved a select stops the Icarus interface.

## Layout of the chain

`boomr_mepr` is drawn in Magic by `layout/boomr_mepr.tcl`, which places the kit's device generators and wires them by explicit paths. The cell is 715 um by 77 um.

![boomr_mepr](doc/boomr_mepr.png)

- The pair row holds the eight elements in chain order. Each junction well holds Mp2 of one element and Mp1 of the next on one diffusion, so the two share the strip on their node, and all seven junction wells are equal. Each Mpd sits in its own well on its Z node between the two halves of its pair, and a dummy finger tied to A or B closes each end of the row. Mpd's gates are contacted below the row and its well taps sit above it.
- Below each Mpd one deep n-well tied to VDD holds three p-wells parted by n-well strips. Mn stands on the element's axis in its own p-well on G. MnB is split into two fingers on the left and three on the right, each group in a p-well on LIFT with a dummy at its outer end. The two-finger group sits 1.5 times as far from the axis as the three-finger group, so MnB's centroid is Mn's. The rest of each element's slice in that row is free.
- LIFT is kept away from the chain's signal nets, because whatever it picks up from them reaches every element. Its rail runs along the NMOS row between the VDD and VSS rails. In each element it rises on the outer dummy strip of MnB's right group and reaches Mpd's gate bar in metal 2 through the gap above the deep n-well, so no LIFT metal enters the pair row or passes over Mn. Two VSS plates in metal 2 cover Mpd's gates on either side of its Z track. The M and G columns come down beside Mpd, between its well and Mp1's, and M crosses Mpd in metal 3 above the G track.
- The distribution mirror is one mirror-symmetric row of the halves of MR and MO1..MO8 with a dummy at each end. The bias filter and its capacitor MC sit beside it.
- MLB, 64 fingers with a dummy tied to VDD at each end, is a row of its own right of MC, with its gate bar under the PG track like the mirror row's. Its drains meet LIFT below the gates and reach the rail through a column right of element 8's deep n-well.
- The lift block is one row under the filter. ML1 and ML2 stand side by side with a dummy at each outer end. MI1 and MI2 share an n-well on TAIL and are interleaved finger by finger (dummy, 1 2 1 1 1 2 1, dummy), each finger an island turned the same way, so the two share a centroid. MT has its own n-well on VDD, and MS has a dummy at each end and stands right of element 1's deep n-well, so that LIFT rises from its drain to the rail clear of the NMOS row. A comes down from the left end of the pair row and Z1 from its channel track. XCC, the lift loop's 3.1 pF Miller capacitor (40 um by 40 um), lies right of MS over the filter and the channel, and nothing under it uses metal 3 or via2. Its bottom plate sits on LIFT and meets the rail from below through a metal 3 tab, and MS's sources reach VSS by a column of their own. Z1 crosses under XCC in metal 1, below a VSS plate in metal 2 that spans the channel from the IBIAS track to the VDD rail, so LIFT's coupling to Z1 stays at 7.3 fF.
- Every size is a variable at the top of the script, and one procedure draws element k. A device is added to the element by giving its size a variable, making its cell with `device`, and placing and wiring it inside `element` in the free part of the slice.

| p-well (each element) | area |
|---|---|
| Mn, on G | 193 um² |
| MnB, two wells on LIFT | 174 um² |

`signoff/boomr_mepr.toml` judges the drawn chain alone: DRC in the kit's KLayout deck and Magic's full rules, LVS through Magic and netgen, and three benches on the extracted netlist. The chain bench prints the ratio of the chain's resistance at the 10 Mohm and 1 Mohm bias currents, and the wells bench prints every junction well's capacitance from the extraction. The liftloop bench drives A and B with one ac source, so that no signal current flows in the chain and only the lift loop moves element 1's Z. The follow F = Z1/A is T/(1 + T), and the post script gives the lift loop's gain, phase margin and crossover on each range (our own rows lift_pm10, lift_fc10, lift_pm1 and lift_fc1). The planted layout fault leaves out the deep n-well under each element's Mn and MnB.

## Control block flow

`flow/boomr_range_ctrl.tcl` takes the range control block (`rtl/boomr_range_ctrl.sv`) through the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` on sky130hd and then times the routed block. It writes the flow's configuration and every run folder under `build/flow/`, and nothing into the flow's own tree. The flow repairs at the slow and fast Liberty corners together (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V) with 0.1 ns of hold margin. Timing repair runs after the clock tree, once `flow/post_cts.tcl` has read the SDC again, so that the port budgets count from the mean clock arrival at the registers (`at_mean_arrival` of signoff's SDC helpers). The block has 20 flip-flops on a 60 um by 60 um die.

![boomr_range_ctrl](doc/boomr_range_ctrl.png)

The SDC (`flow/boomr_range_ctrl.sdc`) constrains CLK at 50 MHz, which is fifty times the housekeeping clock that sets the settle count, and derates cell and net delays by 5 % (late +5 %, early -5 %).

| port | constraint |
|---|---|
| clk | 20 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| rst_n | input delay 0 to 4 ns and a false path, since it only clears the two flops of the block's reset synchronizer, whose release is retimed there |
| range_req | asynchronous, 2 ns max delay to the first synchronizer stage and no hold check |
| range_req to ready | 8 ns max delay, READY's 4 ns output delay included |
| sel1m_c, sel1m_r, ready | output delay 0 to 4 ns, load 50 fF (sel1m_r 100 fF) |

After the flow, OpenROAD times the routed block with the flow's OpenRCX parasitics, with one corner loaded at a time. The script fails when a loaded net has no parasitics or check_setup warns. Violations are the entries of the detailed router's DRC report plus the nets that the antenna checker marks, and each count must agree with the router's log, so a missing, unreadable or stale report stops the run. The flow bench of `signoff/boomr.toml` runs the script once, and `make flow` runs it alone in about 80 s of wall time on two cores.

| slack | slow | fast |
|---|---|---|
| worst setup | 1.332 ns | 1.790 ns |
| worst hold | 0.260 ns | 0.109 ns |
| worst of setup and hold (rows flow_slack_slow and flow_slack_fast) | 0.260 ns | 0.109 ns |

Routing left no DRC or antenna violation (row flow_violations). The figures come from `signoff sim signoff/boomr.toml flow --corner tt --samples 0` at commit c47290a on the routed layout. The bench runs neither the kit's DRC decks nor LVS on the GDS. The kit's KLayout deck (`sky130A_mr.drc` with its FEOL, BEOL and off-grid rules, on one thread) found no error on the GDS of an earlier run without the reset synchronizer (commit 0444a18), outside CI, and was not run on the present one.

## Model

`model/boomr_model.sv` is a real-number SystemVerilog model of the channel, used by logic benches and for records too long for the transistors. OUT is the reference plus the offset plus a seventh-order polynomial of the ideal swing, clipped at the swing limits and followed by one pole:

    OUT = VREF_V + VOS_V + s + K2 s^2 + ... + K7 s^7,   s = TZ iin,   VOUT_MIN_V <= OUT <= VOUT_MAX_V

The pole's time constant is TZ times the feedback capacitance taken from each range's bandwidth. sel1m_r picks TZ and the K terms and sel1m_c picks the capacitance, so selects that are out of step during a range change give the 10 Mohm resistor with the 1 Mohm capacitor.

| port | type | function |
|---|---|---|
| `iin` | input real | photocurrent drawn from IN (A), positive moves OUT above VREF |
| `sel1m_c` | input logic | the 1 Mohm range's capacitor |
| `sel1m_r` | input logic | the 1 Mohm range's bias current |
| `vout` | output real | OUT (V) |

| parameter | default | unit | fitted from |
|---|---|---|---|
| VREF_V | 0.4 | V | VREF at the start of the ramp |
| TZ1_OHM, TZ10_OHM | 1e6, 1e7 | ohm | linear term of each range's ramp, the transimpedance at zero input |
| K2_1 to K7_1, K2_10 to K7_10 | 0 | 1/V to 1/V^6 | the other terms of the same fit |
| VOS_V | 0 | V | OUT less VREF at zero input, 10 Mohm range |
| BW1_HZ, BW10_HZ | 200e3, 20e3 | Hz | -3 dB bandwidth of an ac run at 250 nA and 25 nA |
| VOUT_MIN_V, VOUT_MAX_V | 0.05, 1.70 | V | lowest and highest OUT of both ramps |
| STEP_NS | 50 | ns | not fitted, the update interval of the pole |

The defaults are the nominal channel. The model bench, the command `tclsh model/fit.tcl` in `signoff/boomr.toml`, fits the parameters at every corner:

- Its sweep deck (`model/sweep.spice`) ramps the photocurrent from zero to 3 uA on 1 Mohm and 300 nA on 10 Mohm and back, 10 ms each way, then reverses it briefly for the bottom rail, and runs an ac analysis at the middle input. A dc sweep of the channel pair falls back to gmin stepping at every point, so the transfer comes from the ramp.
- The fit takes the points where the loop holds IN within 0.5 mV of its level at zero input, at least 100 us after any departure, in both directions. The ramp lags by about 0.3 nA on 10 Mohm, and the two directions cancel it. A fitted transfer that turns down before the top rail stops the bench.
- The parameters go to the override list `boomr_model_fit.svh` in the run folder. Icarus then settles the model at the specification's currents (`model/check_tb.sv`), and the bench prints tz_err_pct against a separate transistor run at those currents (`model/check.spice`).

The bench takes about two minutes of CPU at each corner, most of it in the three operating points of the channel pair, which take about 20 s each. Our own row offset_systematic holds the offset at zero input (vos_mv, both ranges) within 1 mV, because the offset row judges only the spread under mismatch. The planted fault `tests/faults/unmatched_degeneration.patch` draws the op-amp's RS4 20 um long instead of 18 um, which moves vos_mv to -4.1 to -4.2 mV at tt (model bench on a patched copy; the first op-amp's fault, 13 um against 11 um, gave -6.2 to -8.7 mV at the three corners).

In the runs of `make linearity` at faf1e0f (model bench, boomr_mepr extracted and the rest schematic) the model's DC transimpedance lies within 0.17 % of the transistors' at tt, 0.28 % at slow_cold and 0.19 % at fast_hot. Its THD at the THD row's drive is 3.29, 3.98 and 2.90 % against 3.18, 3.65 and 3.20 % from the thd bench on the transistors.

`make linearity` runs the model and thd benches at each sign-off corner outside CI and writes `doc/linearity.md`: the fitted parameters, the DC transimpedance against the transistors, THD against amplitude on both ranges, the model's THD at the specification's point beside the thd bench's, and the transfer to the rails. The curves and sweeps go to `build/linearity/`. `tclsh model/linearity.tcl document` rewrites the document from those runs.

## Results

All figures below come from one `signoff run signoff/boomr.toml`, whose commit the last column names, with boomr_mepr simulated as its Magic extraction inside the closed loop and the other cells as schematics. A cell gives the figure at that corner, or its range where the bench prints several (the low, middle and high input of a range, or both ranges). The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high R and C) and fast_hot (ff, 1.98 V, 70 C, low R and C). The mismatch rows are at tt over 30 fixed-seed samples. The rows after tempco are the project's own. The table is written by `tclsh doc/results.tcl` after a sign-off run. The drawn chain's own rows (chain_ratio and junction_well) come from `signoff run signoff/boomr_mepr.toml` and are given below the table.

<!-- results: written by doc/results.tcl -->

| row | limit | tt | slow_cold | fast_hot | bench | netlist | commit |
|---|---|---|---|---|---|---|---|
| tz10 | >= 7.0, <= 13.0 Mohm | 9.693 | 11.35 | 7.985 | dc | boomr_mepr extracted, the rest schematic | 615b59c |
| tz1 | >= 0.7, <= 1.3 Mohm | 0.9363 | 1.215 | 0.7628 | dc | boomr_mepr extracted, the rest schematic | 615b59c |
| range_ratio | >= 9.5, <= 10.5 | 10.35 | 9.343 | 10.47 | dc | boomr_mepr extracted, the rest schematic | 615b59c |
| tz10_mismatch | <= 0.05 | 0.01914 | tt only | tt only | dc | boomr_mepr extracted, the rest schematic | 615b59c |
| offset | <= 2.5 mV | 1.146 | tt only | tt only | offset | boomr_mepr extracted, the rest schematic | 615b59c |
| bw1 | >= 150 kHz | 254.9 to 305.2 | 179.7 to 215.1 | 461.9 to 574.8 | ac | boomr_mepr extracted, the rest schematic | 615b59c |
| bw10 | >= 15 kHz | 19.26 to 28.81 | 18.2 to 18.72 | 46.35 to 64.42 | ac | boomr_mepr extracted, the rest schematic | 615b59c |
| peak1 | <= 1.0 dB | 0.0004437 to 0.0005923 | 0.0006511 to 2.794 | 0.2952 to 0.5987 | ac | boomr_mepr extracted, the rest schematic | 615b59c |
| peak10 | <= 1.0 dB | 0 | 0.0006552 to 0.004292 | 0 | ac | boomr_mepr extracted, the rest schematic | 615b59c |
| pm1 | >= 45 deg | 76.8 to 88.93 | 81.38 to 90.45 | 80.21 to 87.27 | loop | boomr_mepr extracted, the rest schematic | 615b59c |
| pm10 | >= 45 deg | 87.92 to 87.96 | 88.41 to 88.48 | 87.71 to 87.74 | loop | boomr_mepr extracted, the rest schematic | 615b59c |
| thd10 | <= 0.5 % | 3.18 | 3.65 | 3.2 | thd | boomr_mepr extracted, the rest schematic | 615b59c |
| power1 | <= 1.5 mW | 0.2552 | tt only | tt only | power | boomr_mepr extracted, the rest schematic | 615b59c |
| startup | <= 5000 us | 1232 to 2167 | 1334 to 2561 | 1051 to 1850 | startup | boomr_mepr extracted, the rest schematic | 615b59c |
| function_typical | <= 30 % | 6.372 | tt only | tt only | function | top level with the control block in Icarus, boomr_mepr extracted, the rest schematic | 615b59c |
| function | <= 30 % | 6.372 | 21.52 | 23.72 | function | top level with the control block in Icarus, boomr_mepr extracted, the rest schematic | 615b59c |
| model | <= 3 % | 0.1695 | 0.2751 | 0.1898 | model | model against boomr_mepr extracted, the rest schematic | 615b59c |
| logic | <= 0 | 0 | tt only | tt only | logic | control block RTL with the model, in Icarus | 615b59c |
| flow_violations | <= 0 | 0 | tt only | tt only | flow | control block routed by the stock flow | 615b59c |
| flow_slack_slow | >= 0 ns | 0.2596 | tt only | tt only | flow | control block routed by the stock flow | 615b59c |
| flow_slack_fast | >= 0 ns | 0.1088 | tt only | tt only | flow | control block routed by the stock flow | 615b59c |
| noise | <= 65 fA/rtHz (stretch) | 78.38 | tt only | tt only | noise | boomr_mepr extracted, the rest schematic | 615b59c |
| tempco | <= 600 ppm/K (stretch) | 1694 to 1827 | 1973 to 2930 | 1298 to 1728 | tempco | boomr_mepr extracted, the rest schematic | 615b59c |
| window_mnb | >= 3 | 3.385 | 0.8699 | 3.166 | bias | boomr_mepr extracted, the rest schematic | 615b59c |
| window_mpd | >= 3 | 14.28 | 15.82 | 12.37 | bias | boomr_mepr extracted, the rest schematic | 615b59c |
| follower | >= 1.5 nA | 19.1 | 196.5 | 2.579 | bias | boomr_mepr extracted, the rest schematic | 615b59c |
| ic_bias | <= 0.1 | 0.04855 | 0.04384 | 0.05538 | bias | boomr_mepr extracted, the rest schematic | 615b59c |
| startup_swings | <= 8 | 0 to 1 | 0 to 1 | 0 to 5 | startup | boomr_mepr extracted, the rest schematic | 615b59c |
| startup_target | <= 30 % | 1.293 to 6.264 | 26.45 to 35.39 | 13.66 to 19.81 | startup | boomr_mepr extracted, the rest schematic | 615b59c |
| ptat_leak | <= 0.2 nA | 0.001089 | 0.0008085 | 0.003174 | ptat | schematic | 615b59c |
| ota_startup | >= 1 | 1 | 1 | 1 | otastart | schematic | 615b59c |
| ota_pm | >= 45 deg | 69.69 | 74.22 | 64.51 | ota | schematic | 615b59c |
| psr | >= 20 dB | 7.872 to 24.82 | 15.45 to 32.2 | 5.696 to 24.98 | psr | boomr_mepr extracted, the rest schematic | 615b59c |
| offset_systematic | >= -1.0, <= 1.0 mV | 0.07023 to 0.1864 | 0.191 to 0.342 | -0.2264 to -0.1202 | model | model against boomr_mepr extracted, the rest schematic | 615b59c |

<!-- end of results -->

The drawn chain's own configuration, `signoff/boomr_mepr.toml`, gives the chain's range ratio from the chain bench as 10.24 at tt, 9.26 at slow_cold and 10.28 at fast_hot (limit 9.5 to 10.5), every junction well at 84.5 fF to the supplies from the wells bench (our own limit 100 fF), and the lift loop's margins from the liftloop bench as 89.5 / 92.6 / 88.7 deg on 10 Mohm at 2.40 / 0.53 / 2.86 kHz, and 90.8 / 88.9 deg on 1 Mohm at 10.5 / 22.0 kHz at tt and fast_hot (our own limits 60 deg, 5 kHz and 50 kHz), all on the extraction in the same CI run at 615b59c.

Every row that is not met is listed with its reason in `signoff/pending`, which also lists the tool rows and the misses at the crossings. Four planted faults are built: a deep n-well left out of the layout script (caught by LVS of the drawn chain), an op-amp Miller capacitor drawn a tenth of its size (caught by our own row ota_pm, the op-amp alone as a unity-gain buffer, whose bench takes 6 s against 6 minutes for the loop bench), an op-amp degeneration resistor drawn 20 um long instead of 18 um (caught by our own row offset_systematic from the model bench), and the control block's `ready` taken from its registered flag alone, so that it stays high for two to three clocks after RANGE moves (caught by the logic row). The plan review, the review of the first cut and the attempts on every row still missed are in `doc/design_review.rst`, the crossings and the corner mismatch runs in `doc/crossings.md` and `doc/mismatch.md`, the model's linearity records in `doc/linearity.md`, and the failures met on the way in `doc/failures.md`.

## Use

| command | what it does |
|---|---|
| `make` | builds the netlists and runs the function bench at typical, then prints its results table |
| `make check` | what CI runs: netlists, the layout, the measurement tests, then `signoff run` on `signoff/boomr_mepr.toml` and `signoff/boomr.toml` |
| `make sim BENCH=ac CORNER=slow_cold` | one bench at one corner while designing |
| `make logic` | the control block's testbench and reset test in Icarus |
| `make layout` | draws the chain into `build/layout/boomr_mepr.gds` |
| `make png` | redraws `doc/boomr_mepr.png` from the layout with KLayout |
| `make flow` | takes the control block through the stock OpenROAD flow into `build/flow/` and prints its violations and slack |
| `make flow-png` | runs the flow and redraws `doc/boomr_range_ctrl.png` from its GDS |
| `make crossings` | runs the block and channel benches at sf, fs, slow_hot, fast_cold and the two opposite passive corners, outside CI, and writes `doc/crossings.md` |
| `make mismatch` | runs the 30 fixed-seed mismatch samples of the dc and offset benches at slow_cold and fast_hot, outside CI, and writes `doc/mismatch.md` |
| `make linearity` | fits the model at tt, slow_cold and fast_hot, runs the thd bench beside it and the linearity records on the model, outside CI, and writes `doc/linearity.md` |
| `make cosim` | compiles the control block for the top level's d_cosim instance into `build/cosim/` |
| `make datasheet` | runs `make linearity` and the curves bench at tt, and draws the datasheet's plots into `doc/plots` with gnuplot (installed from the distribution's packages if missing) |

`.ci/run` on a clean clone at 615b59c (CI=true, an empty HOME, 8 cores) took 22 min 14 s of wall time and 112 minutes of CPU. `signoff run` on `signoff/boomr.toml` spent 1079 s on its rows and 174 s on its three faults, and the drawn chain's configuration took about 2 minutes.

The project needs these tools on the PATH: xschem, ngspice, magic, Icarus Verilog (iverilog and vvp), tclsh with tcllib, make, and `signoff`, the sign-off command of this machine, openroad and yosys with OpenROAD-flow-scripts at `FLOW_HOME` for the control block, KLayout for the pictures, and gnuplot for the datasheet's plots only. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on `signoff/pending`. The kit is found through `PDK_ROOT`.

## Benches

Benches are plain ngspice decks in `bench/`, one per figure group of the specification, and `signoff/boomr.toml` runs them at every corner. Where a figure needs more than a `meas`, a Tcl script in `bench/post/` reads what the deck wrote, and `tests/measure.test` and `tests/replica.test` check those scripts against inputs with known answers.

The bias and thd benches place the channel's four cells at the top of the deck instead of `boomr_channel`, because signoff maps probes of the chain's inner nets (`v(xchain1.xe8.m)`) onto the extraction only there. Extracted devices are renumbered, so the bias bench reads no device inside the chain. Voltages come from B-source copies of the chain's nodes, and currents from replica devices held at those copies. The bias post script stops the run when a replica's model or size differs from `build/netlist/boomr_mepr.spice`.

The dc bench is kept short (about 65 s at tt), because the 30 mismatch samples of tz10_mismatch repeat it. One drive sets both ranges' photocurrents, so a dc sweep of two points solves both channels. Every point of a dc sweep of the channel falls back to gmin stepping and takes about 25 s.

| bench | figures |
|---|---|
| dc | tz1_mohm, tz10_mohm, ratio |
| bias | the window figures (lowest V_DS of MnB, V_SD of Mpd, follower current), inversion coefficients from replica sweeps (ic_bias_max1), the split of R_T (rref, vr_over_ut, dist, chain_law), LIFT and element 1's G and Z on both ranges |
| offset | vos_mv at zero input on 10 Mohm |
| ac | bw1_khz, bw10_khz, peak1_db, peak10_db at the low, middle and high input of each range |
| loop | pm1_deg, pm10_deg by Tian's method at the op-amp output |
| thd | thd10_pct from ngspice's `fourier`, and lag8_mv, the 1 kHz part of V(M8) - V(G8) |
| power | p1_mw averaged over a transient on 1 Mohm |
| startup | settle_us from 1 us and 1 ms supply ramps on both ranges, every node from zero, swings, OUT's reversals above 20 mV after the ramp, and target_err_pct, the settled value's departure from VREF + I R_nominal |
| function | err_pct on the top level with the control block acting, from power-up and reset through both ranges, a range change to 1 Mohm and back to 10 Mohm, each range read after READY; ready10, ready1 and ready_back, the times at which READY rose |
| psr | psr_db, OUT ripple against VDD ripple at 1, 10 and 100 kHz on both ranges, through a 2 ohm supply with 100 nF |
| noise | in_fa at 10 kHz from `.noise` |
| tempco | tc_ppm from 0 to 70 C on both ranges |
| ota | the op-amp's own figures as a buffer into 6 pF (a0_db, gbw_mhz, pm_deg, noise_nv, the output range) and the input pair's inversion coefficient (ic_pair); the row ota_pm reads pm_deg |
| otastart | startup_ok, the op-amp as a buffer from 1 us and 1 ms supply ramps; the row ota_startup reads it |
| logic | failures, the control block's testbench and reset test in Icarus (a command bench with no corners) |
| flow | violations, slack_slow_ns and slack_fast_ns of the control block after the stock flow, and each corner's setup and hold slack (a command bench with no corners) |
| model | tz_err_pct, the model's tz1_mohm and tz10_mohm against the transistors' tz1_check_mohm and tz10_check_mohm, vos_mv on both ranges, bw1_khz, bw10_khz, vout_min_v, vout_max_v, k2_1 to k7_10, and the fit's own figures (tz1_zero_mohm, fit1_rms_mv, fit1_top_na and rail1_na, the same for 10 Mohm) |
| chain, wells, liftloop | the drawn chain alone in `signoff/boomr_mepr.toml`: the chain's range ratio, each junction well's extracted capacitance, and the lift loop's gain, margin and crossover |
| ptat | the PTAT block alone (currents, ratio, inversion, start-up). The row ptat_leak reads startup_leak_na, the start-up device's current after start-up |
| window, element, mepr | block benches used while sizing; no row reads them. The window and element benches hold LIFT on VSS |
| loopbias, pairlength, windowvariants, thdideal, compliance | block benches that repeat the design review's variant runs; no row reads them |
| ceiling | thd10_pct and lag8_mv with every follower replaced by an ideal level shift held at its own V_GS from the operating point, a diagnosis stand-in that no row reads. Its figures are the analysis of the thd10 row |
| curves | the datasheet's frequency response, input noise and supply rejection at tt, written with wrdata for `make datasheet`; the DC transfer plots take the model bench's ramp instead. No row reads it |
