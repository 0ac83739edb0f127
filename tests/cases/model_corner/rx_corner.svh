// Test parameters for the model's own tests, written by hand.

localparam real GAIN_1G75_DB = 40.0;
localparam real GAIN_3G_DB = 30.0;
localparam real GAIN_3G5_DB = 36.0;
localparam real PHASE_1G75_DEG = 0.0;
localparam real PHASE_3G_DEG = 90.0;
localparam real PHASE_3G5_DEG = 0.0;
localparam real STEP_FAST_S = 3.183099e-09;
localparam real STEP_SLOW_S = 3.183099e-09;
localparam real STEP_SLOW_SHARE = 0.0;
localparam real IIP3_V = 0.1;
localparam real NOISE_DENSITY = 0.0;
localparam real IQ_GAIN_ERROR_DB = 0.0;
localparam real IQ_PHASE_ERROR_DEG = 0.0;
localparam real OFFSET_I_V = 0.01;
localparam real OFFSET_Q_V = -0.02;

function automatic real loopback_re(input int k);
  case (k)
    0: return 2.0e-3;
    1: return 1.0e-3;
    2: return 0.5e-3;
    default: return 0.25e-3;
  endcase
endfunction

function automatic real loopback_im(input int k);
  return 0.0;
endfunction

localparam int S11_POINTS = 2;

function automatic real s11_frequency_hz(input int k);
  case (k)
    0: return 1.75e9;
    default: return 3.5e9;
  endcase
endfunction

function automatic real s11_re(input int k);
  case (k)
    0: return 0.1;
    default: return 0.4;
  endcase
endfunction

function automatic real s11_im(input int k);
  return 0.0;
endfunction
