// Real-number model of the BOOMR channel: range, transimpedance, bandwidth, offset and a polynomial nonlinearity.
`timescale 1ns/1ps

module boomr_model #(
  parameter real VREF_V    = 0.4,     // bench reference at the op-amp's positive input
  parameter real TZ1_OHM   = 1.0e6,   // transimpedance at zero input, 1 Mohm range
  parameter real TZ10_OHM  = 1.0e7,   // transimpedance at zero input, 10 Mohm range
  parameter real K2_1      = 0.0,     // second-order term of the 1 Mohm range, 1/V
  parameter real K3_1      = 0.0,     // third-order term of the 1 Mohm range, 1/V^2, and so on to K7
  parameter real K4_1      = 0.0,
  parameter real K5_1      = 0.0,
  parameter real K6_1      = 0.0,
  parameter real K7_1      = 0.0,
  parameter real K2_10     = 0.0,
  parameter real K3_10     = 0.0,
  parameter real K4_10     = 0.0,
  parameter real K5_10     = 0.0,
  parameter real K6_10     = 0.0,
  parameter real K7_10     = 0.0,
  parameter real VOS_V     = 0.0,     // output offset at zero input
  parameter real BW1_HZ    = 200.0e3, // -3 dB bandwidth, 1 Mohm range with its capacitor
  parameter real BW10_HZ   = 20.0e3,
  parameter real VOUT_MIN_V = 0.05,   // output swing limits
  parameter real VOUT_MAX_V = 1.70,
  parameter real STEP_NS   = 50.0     // update interval of the output pole
) (
  input  real  iin,      // photocurrent drawn from IN, A
  input  logic sel1m_c,  // 1 Mohm range's capacitor in
  input  logic sel1m_r,  // 1 Mohm range's bias current
  output real  vout      // OUT, V
);

  localparam real PI = 3.141592653589793;

  // FEEDBACK CAPACITANCE
  // Taken from each range's bandwidth, so a select pair that is out of step
  // (the 10 Mohm resistor with the 1 Mohm capacitor) gets its own pole.
  localparam real CF1_F  = 1.0 / (2.0 * PI * BW1_HZ * TZ1_OHM);
  localparam real CF10_F = 1.0 / (2.0 * PI * BW10_HZ * TZ10_OHM);

  real tz_ohm, k2, k3, k4, k5, k6, k7, cf_f, tau_s;
  real swing_v, vdc_v;

  always @* begin
    tz_ohm = sel1m_r ? TZ1_OHM : TZ10_OHM;
    k2     = sel1m_r ? K2_1 : K2_10;
    k3     = sel1m_r ? K3_1 : K3_10;
    k4     = sel1m_r ? K4_1 : K4_10;
    k5     = sel1m_r ? K5_1 : K5_10;
    k6     = sel1m_r ? K6_1 : K6_10;
    k7     = sel1m_r ? K7_1 : K7_10;
    cf_f   = sel1m_c ? CF1_F : CF10_F;
    tau_s  = tz_ohm * cf_f;
  end

  // DC TRANSFER
  // swing_v is the ideal output swing tz * iin, and the polynomial bends it.
  always @* begin
    swing_v = tz_ohm * iin;
    vdc_v   = VREF_V + VOS_V + swing_v + k2 * swing_v**2 + k3 * swing_v**3 + k4 * swing_v**4
              + k5 * swing_v**5 + k6 * swing_v**6 + k7 * swing_v**7;
    if (vdc_v > VOUT_MAX_V) vdc_v = VOUT_MAX_V;
    if (vdc_v < VOUT_MIN_V) vdc_v = VOUT_MIN_V;
  end

  // OUTPUT POLE
  real alpha;

  initial vout = VREF_V + VOS_V;

  always #(STEP_NS) begin
    alpha = 1.0 - $exp(-STEP_NS * 1.0e-9 / tau_s);
    vout  = vout + alpha * (vdc_v - vout);
  end

endmodule
