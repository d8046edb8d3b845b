`timescale 1ns / 1ps

module juramp_channel #(
  // reference, output level and swing
  parameter real vref       = 0.9,
  parameter real offset     = 0.31e-3,
  parameter real out_min    = 0.084,
  parameter real out_max    = 1.751,

  // electrode, feedback, input and integrator capacitances
  parameter real c_el       = 78.5e-12,
  parameter real c_f        = 0.6994e-12,
  parameter real c_fp       = 2.22e-15,
  parameter real c_in       = 1.291e-12,
  parameter real c_i        = 14.98e-12,
  parameter real c_c        = 2.22e-15,

  // main amplifier A1 into its load
  parameter real a_ol       = 6112.0,
  parameter real gbw        = 1.585e6,

  // pseudo-resistors, fast-settle and soft resistances
  parameter real r_eq       = 5.235e12,
  parameter real r_f        = 5.235e12,
  parameter real r_fs       = 5.207e5,
  parameter real r_m        = 1.4125e7,

  // noise frozen on the electrode node when S3 opens, rms at out
  parameter real frozen_rms = 0.81e-3,
  parameter integer seed    = 1,

  // internal time step, seconds
  parameter real step       = 0.25e-6
) (
  input  logic en, park, fs_r, fs_c, fs_m,
  input  real  tissue,
  output real  out
);

  localparam real pi = 3.14159265358979;

  // feedback factor and closed-loop gains of A1
  localparam real c_fb     = c_f + c_fp;
  localparam real beta     = c_fb / (c_el + c_fb + c_in);
  localparam real loss     = 1.0 + 1.0 / (beta * a_ol);
  localparam real gain_vi  = (1.0 / beta) / loss;

  // out couples into s through c_c, and the integrator returns it through vi
  localparam real servo_c  = 1.0 + gain_vi * c_c / c_i;
  localparam real gain     = (c_el / c_fb) / loss / servo_c;

  // corners and time constants
  localparam real w_high   = 2.0 * pi * gbw * (beta + 1.0 / a_ol);
  localparam real w_servo  = gain_vi / (r_eq * c_i * servo_c);
  localparam real tau_fs   = r_fs * c_i;
  localparam real tau_m    = r_m * r_f / (r_m + r_f) * c_fb;
  localparam real tau_f    = r_f * c_fb;
  localparam real tau_hold = r_eq * c_i;

  // exact decay of each first-order section over one step
  localparam real k_high   = $exp(-w_high * step);
  localparam real k_servo  = $exp(-w_servo * step);
  localparam real k_fs     = $exp(-step / tau_fs);
  localparam real k_m      = $exp(-step / tau_m);
  localparam real k_f      = $exp(-step / tau_f);
  localparam real k_hold   = $exp(-step / tau_hold);

  typedef enum {PARKED, SETTLE, FOLLOW, SOFT, RECORD} mode_t;

  mode_t mode, last_mode;
  real   tissue_lp;   // tissue through the upper pole
  real   tissue_ref;  // tissue level stored on the electrode
  real   signal;      // amplified signal at out
  real   servo;       // servo's contribution to out, from vi
  real   level;       // out before the swing limits
  integer draw;

  always_comb begin
    if (!en || park)     mode = PARKED;
    else if (fs_r)       mode = SETTLE;
    else if (fs_c)       mode = FOLLOW;
    else if (fs_m)       mode = SOFT;
    else                 mode = RECORD;
  end

  initial begin
    draw       = seed;
    last_mode  = PARKED;
    tissue_lp  = 0.0;
    tissue_ref = 0.0;
    signal     = 0.0;
    servo      = -offset;
    out        = vref;
  end

  always #(step * 1.0e9) begin
    // upper pole, input held over the step
    tissue_lp = tissue + (tissue_lp - tissue) * k_high;

    // charge on the electrode
    // S2 ties the electrode to out until SOFT; then R_m, and R_f alone in RECORD, across C_f let
    // it follow the tissue
    case (mode)
      SOFT:    tissue_ref = tissue_lp + (tissue_ref - tissue_lp) * k_m;
      RECORD:  tissue_ref = tissue_lp + (tissue_ref - tissue_lp) * k_f;
      default: tissue_ref = tissue_lp;
    endcase
    signal = -gain * (tissue_lp - tissue_ref);

    // servo through vi
    case (mode)
      PARKED:  servo = -offset;
      SETTLE:  servo = servo * k_fs;
      FOLLOW:  servo = servo * k_hold;
      SOFT:    servo = -signal + (servo + signal) * k_hold;
      RECORD: begin
        // the noise frozen when S3 opens, drawn once a wake
        if (last_mode != RECORD) servo = servo + frozen_rms * $dist_normal(draw, 0, 1000000) / 1.0e6;
        servo = -signal + (servo + signal) * k_servo;
      end
    endcase

    // swing limits; P1 holds out at vref while parked
    level = (mode == PARKED) ? vref : vref + offset + servo + signal;
    out   = (level > out_max) ? out_max : (level < out_min) ? out_min : level;
    last_mode = mode;
  end

endmodule
