* BOOMR top level: the channel with its range control block

.subckt boomr VDD VSS VREF IN OUT RANGE CLK RST_N READY
Xchannel VDD VSS VREF IN OUT SEL1M_C SEL1M_R boomr_channel

* INPUT BUFFERS
Xrstbuf RST_N VSS VSS VDD VDD rst_n_b sky130_fd_sc_hd__buf_1
Xrangebuf RANGE VSS VSS VDD VDD range_b sky130_fd_sc_hd__buf_1

* RANGE CONTROL
* The block runs in Icarus through d_cosim. CLK is a logic node, driven by the
* bench's clock source, because an analog clock made every edge an event that
* cut back the whole circuit's time step. The selects and READY leave through
* kit cells, so every edge that reaches the channel is a kit cell's own.
Ain [rst_n_b range_b] [rst_n_d range_d] boomr_ctrl_in
Actrl [CLK rst_n_d range_d] [sel1m_c_d sel1m_r_d ready_d] boomr_ctrl
Aout [sel1m_c_d sel1m_r_d ready_d] [sel1m_c_l sel1m_r_l ready_l] boomr_ctrl_out
.model boomr_ctrl_in adc_bridge(in_low='0.5*vdd' in_high='0.5*vdd')
.model boomr_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/boomr_range_ctrl.vvp"]
.model boomr_ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* OUTPUT BUFFERS
Xselcbuf sel1m_c_l VSS VSS VDD VDD SEL1M_C sky130_fd_sc_hd__buf_2
Xselrbuf sel1m_r_l VSS VSS VDD VDD SEL1M_R sky130_fd_sc_hd__buf_2
Xreadybuf ready_l VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
.ends boomr
