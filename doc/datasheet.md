# BOOMR dual-range photocurrent readout

BOOMR reads the current of a monitor photodiode as a voltage, with 1 Mohm or 10 Mohm of transimpedance, for the laser back-facet and receive-power monitors of a transceiver lane. It is built in SKY130 at 1.8 V. The feedback element is a chain of eight pseudo-resistor elements biased from a PTAT reference, and the range pin switches one resistor in that reference, so nothing large sits in the signal path and both ranges share one element chain. A small control block synchronizes the range pin, orders the two selects and tells the host when OUT is valid.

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
| READY | digital output | high while OUT is valid on the range that RANGE asks for |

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

The count covers the bias filter, which settles in about 0.9 ms after a change under current.

## Electrical characteristics

Every figure below comes from one `signoff run signoff/boomr.toml` at the commit in the last column, with boomr_mepr simulated as its Magic extraction inside the closed loop and the other cells as schematics, unless the netlist column says otherwise. A cell gives the figure at that corner, or its range where the bench prints several (the low, middle and high input of a range, or both ranges). The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high R and C) and fast_hot (ff, 1.98 V, 70 C, low R and C). The mismatch rows are at tt over 30 fixed-seed samples. The rows after tempco are the project's own. The table is written by `tclsh doc/results.tcl` after a sign-off run.

<!-- results: written by doc/results.tcl -->

| row | limit | tt | slow_cold | fast_hot | bench | netlist | commit |
|---|---|---|---|---|---|---|---|
| tz10 | >= 7.0, <= 13.0 Mohm | 9.693 | 11.35 | 7.986 | dc | boomr_mepr extracted, the rest schematic | b863b6c |
| tz1 | >= 0.7, <= 1.3 Mohm | 0.9363 | 1.215 | 0.7629 | dc | boomr_mepr extracted, the rest schematic | b863b6c |
| range_ratio | >= 9.5, <= 10.5 | 10.35 | 9.343 | 10.47 | dc | boomr_mepr extracted, the rest schematic | b863b6c |
| tz10_mismatch | <= 0.05 | 0.02673 | tt only | tt only | dc | boomr_mepr extracted, the rest schematic | b863b6c |
| offset | <= 2.5 mV | 0.9402 | tt only | tt only | offset | boomr_mepr extracted, the rest schematic | b863b6c |
| bw1 | >= 150 kHz | 268.8 to 307.8 | 187.2 to 213.1 | 464.9 to 581.2 | ac | boomr_mepr extracted, the rest schematic | b863b6c |
| bw10 | >= 15 kHz | 19.66 to 29.76 | 18.26 to 18.86 | 47.16 to 68.53 | ac | boomr_mepr extracted, the rest schematic | b863b6c |
| peak1 | <= 1.0 dB | 0 | 0.000658 to 3.063 | 0.78 to 0.8505 | ac | boomr_mepr extracted, the rest schematic | b863b6c |
| peak10 | <= 1.0 dB | 0 | 0 | 0 | ac | boomr_mepr extracted, the rest schematic | b863b6c |
| pm1 | >= 45 deg | 71.86 to 86 | 78.73 to 91.42 | 79.86 to 84.19 | loop | boomr_mepr extracted, the rest schematic | b863b6c |
| pm10 | >= 45 deg | 87.88 | 88.72 to 88.88 | 87.39 to 87.4 | loop | boomr_mepr extracted, the rest schematic | b863b6c |
| thd10 | <= 0.5 % | 3.182 | 3.672 | 3.201 | thd | boomr_mepr extracted, the rest schematic | b863b6c |
| power1 | <= 1.5 mW | 0.255 | tt only | tt only | power | boomr_mepr extracted, the rest schematic | b863b6c |
| startup | <= 5000 us | 1182 to 1930 | 1302 to 2704 | 1031 to 2376 | startup | boomr_mepr extracted, the rest schematic | b863b6c |
| function_typical | <= 30 % | 6.368 | tt only | tt only | function | top level with the control block in Icarus, boomr_mepr extracted, the rest schematic | b863b6c |
| function | <= 30 % | 6.368 | 21.51 | 23.71 | function | top level with the control block in Icarus, boomr_mepr extracted, the rest schematic | b863b6c |
| model | <= 3 % | 0.1974 | 0.2689 | 0.2297 | model | model against boomr_mepr extracted, the rest schematic | b863b6c |
| logic | <= 0 | 0 | tt only | tt only | logic | control block RTL with the model, in Icarus | b863b6c |
| flow_violations | <= 0 | 0 | tt only | tt only | flow | control block routed by the stock flow | b863b6c |
| flow_slack_slow | >= 0 ns | 0.2596 | tt only | tt only | flow | control block routed by the stock flow | b863b6c |
| flow_slack_fast | >= 0 ns | 0.1088 | tt only | tt only | flow | control block routed by the stock flow | b863b6c |
| noise | <= 65 fA/rtHz (stretch) | 91.94 | tt only | tt only | noise | boomr_mepr extracted, the rest schematic | b863b6c |
| tempco | <= 600 ppm/K (stretch) | 1694 to 1828 | 1973 to 2930 | 1298 to 1728 | tempco | boomr_mepr extracted, the rest schematic | b863b6c |
| window_mnb | >= 3 | 3.385 | 0.8716 | 3.166 | dc | boomr_mepr extracted, the rest schematic | b863b6c |
| window_mpd | >= 3 | 14.28 | 15.82 | 12.37 | dc | boomr_mepr extracted, the rest schematic | b863b6c |
| follower | >= 1.5 nA | 19.1 | 196.5 | 2.579 | dc | boomr_mepr extracted, the rest schematic | b863b6c |
| ic_bias | <= 0.1 | 0.04855 | 0.04384 | 0.05538 | dc | boomr_mepr extracted, the rest schematic | b863b6c |
| startup_swings | <= 8 | 0 to 2 | 0 to 2 | 0 to 5 | startup | boomr_mepr extracted, the rest schematic | b863b6c |
| ota_startup | >= 1 | 1 | 1 | 1 | ota | boomr_mepr extracted, the rest schematic | b863b6c |
| psr | >= 20 dB | -6.49 to 22.62 | -3.725 to 27.37 | -7.831 to 24.39 | psr | boomr_mepr extracted, the rest schematic | b863b6c |
| offset_systematic | >= -1.0, <= 1.0 mV | 0.1538 to 0.2702 | 0.2824 to 0.4323 | -0.07111 to 0.03419 | model | model against boomr_mepr extracted, the rest schematic | b863b6c |

<!-- end of results -->

Rows that are not met are printed above as they were measured, and each stays in `signoff/pending` with its cause and three recorded attempts. In the same run they are:

| row | limit | worst figure | cause |
|---|---|---|---|
| range_ratio | 9.5 to 10.5 | 9.34 at slow_cold | the lift of Mpd's gate rests on VSS on 1 Mohm |
| peak1 | at most 1 dB | 3.06 dB at slow_cold, 50 nA | the starved elements at the input end of the chain |
| thd10 | at most 0.5 % | 3.67 % at slow_cold (3.18 % at tt) | the drain dependence of Mn and MnB |
| psr | at least 20 dB | -7.8 dB at fast_hot, 10 Mohm, 100 kHz | the op-amp's input well and the chain's Mn drains |
| window_mnb | at least 3 U_T | 0.87 U_T at slow_cold | the bias window at the input end on 1 Mohm |

The stretch rows gate nothing: the input noise is 91.9 fA/rtHz at tt against 65, and the temperature coefficient reaches 2930 ppm/K at slow_cold against 600.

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
