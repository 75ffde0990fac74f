# BOOMR dual-range photocurrent readout

BOOMR reads the current of a monitor photodiode as a voltage, with 1 Mohm or 10 Mohm of transimpedance, for the laser back-facet and receive-power monitors of a transceiver lane. It is built in SKY130 at 1.8 V. The feedback element is a chain of eight pseudo-resistor elements biased from a PTAT reference, and the range pin switches one resistor in that reference, so nothing large sits in the signal path and both ranges share one element chain. A small control block synchronizes the range pin, orders the two selects and tells the host when the settle count after a change has run.

The photodiode's cathode sits on IN at VREF (0.4 V). The photocurrent leaves IN, and OUT rises to VREF + I_PD R_T. The transimpedance rows are judged from 5 to 45 nA on 10 Mohm and from 50 to 450 nA on 1 Mohm. Above that the transfer compresses, and OUT reaches the 1.8 V rail at about 200 nA on 10 Mohm and 1.8 uA on 1 Mohm (the model bench's ramp at tt, extracted chain).

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VREF | input | op-amp reference and photodiode bias, 0.4 V |
| IN | input | photodiode anode side, the summing node (photodiode up to 10 pF) |
| OUT | output | VREF + I_PD R_T, for a load of up to 5 pF |
| RANGE | digital input | high asks for 1 Mohm, low for 10 Mohm, asynchronous |
| CLK | digital input | housekeeping clock, 1 MHz |
| RST_N | digital input | asynchronous reset, active low, selects 10 Mohm |
| READY | digital output | high once both selects are on the range that RANGE asks for and the settle count has run |

The top level is `spice/boomr.spice`. The control block is `rtl/boomr_range_ctrl.sv`, which the top level runs in ngspice through d_cosim and Icarus. RST_N and RANGE enter through kit buffers (sky130_fd_sc_hd buf_1), and SEL1M_C, SEL1M_R and READY leave through buf_2. In simulation CLK is a logic node driven by a logic clock source.

## Range change

A two-flop synchronizer takes RANGE. During a change the loop keeps the larger feedback capacitor (SEL1M_C high) whenever the resistor is on 10 Mohm or its bias is still moving, because that is the slower and stable setting. READY falls combinationally as soon as RANGE differs from the settled range, so a host never reads the old range as the new one.

| event | going to 1 Mohm | going to 10 Mohm |
|---|---|---|
| READY falls | when RANGE moves, before the next clock edge | when RANGE moves, before the next clock edge |
| RANGE sampled | first clock edge after the move | first clock edge after the move |
| first select, 2 edges after sampling | SEL1M_C rises | SEL1M_R falls |
| second select | SEL1M_R rises 16 clocks later | SEL1M_C falls after the settle count, 2048 clocks later |
| READY rises | 2048 to 2052 clocks after sampling | 2048 to 2052 clocks after sampling |

In the function bench at the three corners (top level, 1 MHz clock), READY rose 2051.5 us after RANGE rose, 2052.5 us after RANGE fell and 2050.5 us after RST_N was released. The logic bench checks every count in the table. Reset selects 10 Mohm with READY low. RST_N clears the block at once and is released through a two-flop synchronizer. A RANGE pulse that no clock edge samples starts no change, and a change that arrives during another one restarts the count from the selects as they are.

READY rises after a fixed count and does not wait for the bias filter. At slow corners with low supply the filter settles after the count, so OUT can still be more than 1 % of its swing from its final value when READY rises after a change to 10 Mohm or after reset release.

## Electrical characteristics

Every figure below comes from one `signoff run signoff/boomr.toml` at the commit in the last column, with boomr_mepr simulated as its Magic extraction inside the closed loop and the other cells as schematics, unless the netlist column says otherwise. A cell gives the figure at that corner, or its range where the bench prints several (the low, middle and high input of a range, or both ranges). The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high R and C) and fast_hot (ff, 1.98 V, 70 C, low R and C). The mismatch rows are at tt over 30 fixed-seed samples. The rows after tempco are the project's own. The table is written by `tclsh doc/results.tcl` after a sign-off run.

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

Rows that are not met are printed above as they were measured, and each stays in `signoff/pending` with its cause. The first six rows below come from the same run, and each but startup_target, which is new, has three or more recorded attempts. The crossings runs (Crossings, section Rows) add the last two, which have no attempt of their own yet: bw10 and the high side of range_ratio miss at the crossing fast_cold (ff, 1.98 V, 0 C, typical resistors and capacitors), which the three corners above do not show. So tt, slow_cold and fast_hot do not bound these rows over 1.62 to 1.98 V and 0 to 70 C.

| row | limit | worst figure | cause |
|---|---|---|---|
| range_ratio | 9.5 to 10.5 | 9.34 at slow_cold | the lift of Mpd's gate rests on VSS on 1 Mohm |
| peak1 | at most 1 dB | 2.79 dB at slow_cold, 50 nA | the starved elements at the input end of the chain and the ladder's lag on the extraction |
| thd10 | at most 0.5 % | 3.65 % at slow_cold (3.18 % at tt) | the drain dependence of Mn and MnB, over an element law that alone gives 0.54 to 0.74 % at tt and slow_cold |
| psr | at least 20 dB | 5.7 dB at fast_hot, 10 Mohm, 100 kHz | the chain's Mn drains, bias line and wiring to VDD |
| window_mnb | at least 3 U_T | 0.87 U_T at slow_cold | the bias window at the input end on 1 Mohm |
| startup_target | at most 30 % | 35.4 % at slow_cold | the settled OUT is the secant from zero input, above the 5 to 45 nA slope |
| bw10 | at least 15 kHz | 9.914 kHz at fast_cold (crossings, ac bench, boomr_mepr extracted) | a crossing outside the three corners of sign-off; the pending list carries it under its crossings row, with no cause of its own found yet |
| range_ratio, high side | 9.5 to 10.5 | 10.62 at fast_cold (crossings, dc bench, boomr_mepr extracted) | a crossing outside the three corners of sign-off; the pending list carries it under its crossings row, with no cause of its own found yet |

The drawn chain alone gives a range ratio of 9.26 at slow_cold against 9.5 (chain bench), for the same cause as range_ratio.

The stretch rows gate nothing: the input noise is 78.4 fA/rtHz at tt against 65, and the temperature coefficient reaches 2930 ppm/K at slow_cold against 600.

## Curves

The plots are drawn by `make datasheet`. It runs `make linearity` (the model fitted at each corner and its THD sweep in Icarus, recorded in `doc/linearity.md`), the curves bench (`bench/curves.spice`) at tt on the extracted chain, and then `tclsh doc/plots.tcl`, which draws them with gnuplot. The DC transfer is the rising half of the model bench's transistor ramp at tt, the THD plot comes from the model fitted at tt, and the other plots from the curves bench. All but the THD plot are transistors with the extracted chain. The plots here were drawn from the linearity run at commit 2b08b41 and the curves bench as committed beside them, with the same circuit.

![DC transfer, 1 Mohm](plots/dc_transfer_1m.png)

![DC transfer, 10 Mohm](plots/dc_transfer_10m.png)

![Frequency response](plots/frequency_response.png)

![THD against amplitude](plots/thd_amplitude.png)

![Input noise](plots/input_noise.png)

![Supply rejection](plots/supply_rejection.png)

## Layout

The element chain with its distribution mirror, bias filter and lift block is drawn in Magic by `layout/boomr_mepr.tcl` (715 um by 77 um). The op-amp, the PTAT reference and the feedback capacitors are simulated as schematics and not drawn.

![boomr_mepr](boomr_mepr.png)

The control block is placed and routed by the stock flow on sky130hd (60 um by 60 um, 20 flip-flops), with no routing or DRC violation and 0.260 ns and 0.109 ns of worst slack at the slow and fast corners with a 5 % derate (flow bench).

![boomr_range_ctrl](boomr_range_ctrl.png)
