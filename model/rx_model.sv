// Jujra receiver real-number model

`timescale 1ns/1ps

module rx_model #(
    parameter int SEED = 1
) (
    input  logic       clk,
    input  real        lo_freq_hz,
    input  real        rf_re, rf_im,  // wave Re((rf_re + j rf_im) exp(j w t)), t from the LO's start
    input  logic [3:0] lb_step,
    output real        i_out, q_out,
    output real        refl_re, refl_im  // same envelope as the incident wave
);

  `include "rx_corner.svh"

  localparam real PI = 3.14159265358979;

  // Interpolate a table column linearly in frequency, held at the ends
  function automatic real s11_at(input real frequency, input bit imaginary);
    real share;
    if (frequency <= s11_frequency_hz(0))
      return imaginary ? s11_im(0) : s11_re(0);
    for (int k = 1; k < S11_POINTS; k++)
      if (frequency <= s11_frequency_hz(k)) begin
        share = (frequency - s11_frequency_hz(k - 1)) / (s11_frequency_hz(k) - s11_frequency_hz(k - 1));
        return imaginary ? s11_im(k - 1) + share * (s11_im(k) - s11_im(k - 1))
                         : s11_re(k - 1) + share * (s11_re(k) - s11_re(k - 1));
      end
    return imaginary ? s11_im(S11_POINTS - 1) : s11_re(S11_POINTS - 1);
  endfunction

  // Interpolate a figure linearly through 1.75, 3 and 3.5 GHz, held beyond the ends
  function automatic real across_band(input real frequency, input real at_1g75, input real at_3g,
                                      input real at_3g5);
    if (frequency <= 1.75e9) return at_1g75;
    if (frequency <= 3.0e9) return at_1g75 + (frequency - 1.75e9) / 1.25e9 * (at_3g - at_1g75);
    if (frequency <= 3.5e9) return at_3g + (frequency - 3.0e9) / 0.5e9 * (at_3g5 - at_3g);
    return at_3g5;
  endfunction

  // Uniform and Gaussian numbers from a 32-bit xorshift, alike in every simulator
  int unsigned state = (SEED == 0) ? 32'h9e3779b9 : SEED;

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  real last_time = 0.0;
  real i_fast = 0.0, q_fast = 0.0, i_slow = 0.0, q_slow = 0.0;
  real table_freq = -1.0, g_re, g_im, r_re, r_im;

  always @(posedge clk) begin
    real step_s, sigma, x_re, x_im, power, squeeze, y_re, y_im;
    real gain, phase, i_target, q_target, settle_fast, settle_slow;

    step_s = ($realtime - last_time) * 1e-9;
    last_time = $realtime;

    // Look up the gain and reflection when the LO moves
    if (lo_freq_hz != table_freq) begin
      table_freq = lo_freq_hz;
      gain = 10.0 ** (across_band(lo_freq_hz, GAIN_1G75_DB, GAIN_3G_DB, GAIN_3G5_DB) / 20.0);
      phase = across_band(lo_freq_hz, PHASE_1G75_DEG, PHASE_3G_DEG, PHASE_3G5_DEG) * PI / 180.0;
      g_re = gain * $cos(phase);
      g_im = gain * $sin(phase);
      r_re = s11_at(lo_freq_hz, 0);
      r_im = s11_at(lo_freq_hz, 1);
    end

    // Add the loopback injection and the input-referred noise
    x_re = rf_re;
    x_im = rf_im;
    for (int k = 0; k < 4; k++)
      if (lb_step[k]) begin
        x_re += loopback_re(k);
        x_im += loopback_im(k);
      end
    if (step_s > 0.0) begin
      sigma = $sqrt(NOISE_DENSITY / (2.0 * step_s));
      x_re += sigma * gaussian();
      x_im += sigma * gaussian();
    end

    // Compress on the cubic, held at its peak beyond
    power = x_re * x_re + x_im * x_im;
    if (power > IIP3_V * IIP3_V / 3.0)
      squeeze = 2.0 / 3.0 * $sqrt(IIP3_V * IIP3_V / 3.0 / power);
    else
      squeeze = 1.0 - power / (IIP3_V * IIP3_V);
    x_re *= squeeze;
    x_im *= squeeze;

    // Convert with the complex gain at the LO frequency
    // Q lags I at the switches, so the I/Q vector turns against the input's phase.
    y_re = g_re * x_re + g_im * x_im;
    y_im = g_im * x_re - g_re * x_im;

    // Split into I and Q with their gain and phase error
    i_target = 10.0 ** (IQ_GAIN_ERROR_DB / 40.0) * y_re;
    q_target = 10.0 ** (-IQ_GAIN_ERROR_DB / 40.0)
             * (y_im * $cos(IQ_PHASE_ERROR_DEG * PI / 180.0) - y_re * $sin(IQ_PHASE_ERROR_DEG * PI / 180.0));

    // Settle through the fitted fast and slow poles in parallel
    settle_fast = 1.0 - $exp(-step_s / STEP_FAST_S);
    settle_slow = 1.0 - $exp(-step_s / STEP_SLOW_S);
    i_fast += settle_fast * (i_target - i_fast);
    q_fast += settle_fast * (q_target - q_fast);
    i_slow += settle_slow * (i_target - i_slow);
    q_slow += settle_slow * (q_target - q_slow);
    i_out <= (1.0 - STEP_SLOW_SHARE) * i_fast + STEP_SLOW_SHARE * i_slow + OFFSET_I_V;
    q_out <= (1.0 - STEP_SLOW_SHARE) * q_fast + STEP_SLOW_SHARE * q_slow + OFFSET_Q_V;

    // Reflect the incident wave
    refl_re <= r_re * rf_re - r_im * rf_im;
    refl_im <= r_re * rf_im + r_im * rf_re;
  end

endmodule
