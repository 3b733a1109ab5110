`timescale 1ns/1fs
// Ring oscillator: measured tuning grid, temperature and supply terms, phase integrated over time.

`ifndef BQ_RING_BANDS
`define BQ_RING_BANDS '{0.0, 10.0, 31.0}
`define BQ_RING_VCTRL '{0.30, 0.425, 0.55, 0.675, 0.80}
`define BQ_RING_FREQ '{336.62e6, 322.24e6, 311.14e6, 303.33e6, 298.80e6, \
                       640.80e6, 613.42e6, 592.30e6, 577.42e6, 568.80e6, \
                       1128.00e6, 1079.81e6, 1042.63e6, 1016.44e6, 1001.26e6}
`endif

module vco_ring_model #(
  parameter real temp_per_c    = -0.00165,  // fractional, at fixed vreg
  parameter real vreg_hz_per_v = 724.8e6,   // vctrl held against vreg
  parameter real vreg_nom      = 1.199,     // vreg of the tuning grid
  parameter real temp_nom      = 27.0,      // temperature of the tuning grid
  parameter real vreg_min      = 0.5        // below this the ring does not start
) (
  input  real        vreg,
  input  real        vctrl,
  input  real        temp_c,
  input  real        shift,                 // fractional offset, 0 nominal
  input  logic [4:0] band,
  output logic       ck0,
  output logic       ck90,
  output real        freq_hz,
  output real        phase_t0_s,            // phase_c0 holds the phase in cycles at this time
  output real        phase_c0
);

  real bands [];
  real vctrl_grid [];
  real freq_grid [];

  initial begin
    bands = `BQ_RING_BANDS;
    vctrl_grid = `BQ_RING_VCTRL;
    freq_grid = `BQ_RING_FREQ;
    if (freq_grid.size() != bands.size() * vctrl_grid.size())
      $fatal(1, "ring grid holds %0d points for %0d bands and %0d vctrl values",
             freq_grid.size(), bands.size(), vctrl_grid.size());
  end

  // GRID INTERPOLATION
  // Linear in the band code and in vctrl. Codes beyond the list take the nearest band, and vctrl beyond the
  // grid extrapolates the end segment.
  function automatic real row_hz(input int b, input real v);
    int k;
    real w;
    k = 0;
    while (k < vctrl_grid.size() - 2 && v > vctrl_grid[k + 1]) k++;
    w = (v - vctrl_grid[k]) / (vctrl_grid[k + 1] - vctrl_grid[k]);
    return (1.0 - w) * freq_grid[b * vctrl_grid.size() + k] + w * freq_grid[b * vctrl_grid.size() + k + 1];
  endfunction

  function automatic real grid_hz(input real code, input real v);
    int b;
    real w;
    if (code <= bands[0]) return row_hz(0, v);
    if (code >= bands[bands.size() - 1]) return row_hz(bands.size() - 1, v);
    b = 0;
    while (code > bands[b + 1]) b++;
    w = (code - bands[b]) / (bands[b + 1] - bands[b]);
    return (1.0 - w) * row_hz(b, v) + w * row_hz(b + 1, v);
  endfunction

  // FREQUENCY
  // The filter holds vctrl against vreg, so the grid is read at the tuning voltage referred to vreg_nom.
  function automatic real ring_hz(input real vr, input real vc, input real temp, input real offset,
                                  input logic [4:0] code);
    real f;
    if (vr < vreg_min) return 0.0;
    f = grid_hz(real'(code), vc - (vr - vreg_nom)) * (1.0 + temp_per_c * (temp - temp_nom)) * (1.0 + offset)
        + vreg_hz_per_v * (vr - vreg_nom);
    return (f > 1.0e6) ? f : 0.0;
  endfunction

  // PHASE
  // The phase advances at the frequency found at the last event, and the next event is the next quarter
  // cycle, so every ck0 and ck90 edge lies at its crossing time.
  real phase, t_last, now_s, next_quarter;
  int quarter;

  initial begin
    phase = 0.0;
    t_last = 0.0;
    freq_hz = 0.0;
    phase_t0_s = 0.0;
    phase_c0 = 0.0;
    ck0 = 1'b0;
    ck90 = 1'b0;
  end

  always begin
    #0;
    now_s = $realtime * 1.0e-9;
    phase = phase + freq_hz * (now_s - t_last);
    t_last = now_s;
    quarter = int'($floor(phase * 4.0 + 1.0e-5));
    ck0 = (quarter % 4) < 2;
    ck90 = (quarter % 4) == 1 || (quarter % 4) == 2;
    freq_hz = ring_hz(vreg, vctrl, temp_c, shift, band);
    phase_t0_s = now_s;
    phase_c0 = phase;
    if (freq_hz <= 0.0) #1;
    else begin
      next_quarter = (quarter + 1) / 4.0;
      #((next_quarter - phase) / freq_hz * 1.0e9);
    end
  end

endmodule
