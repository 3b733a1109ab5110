`timescale 1ns/1fs
// Helper pump with a switchable dead zone and the fire flag.

module dzpump_model #(
  parameter real current_a   = 43.7e-6,
  parameter real window_up_s = 2.10e-9,   // silent ref lead, reset pulse included
  parameter real window_dn_s = 2.20e-9,   // silent div lead, reset pulse included
  parameter real reset_s     = 527.5e-12
) (
  input  logic up,
  input  logic dn,
  input  logic en,
  input  logic dz,
  output real  i_out,                     // into vctrl
  output logic fire
);

  logic up_late = 1'b0;
  logic dn_late = 1'b0;

  // DEAD-ZONE TIMERS
  // A pulse lasts the skew plus the reset pulse, so each timer runs for its window plus the reset pulse.
  always @(posedge up) begin : up_timer
    #((window_up_s + reset_s) * 1.0e9);
    up_late = up;
  end

  always @(negedge up) begin
    disable up_timer;
    up_late = 1'b0;
  end

  always @(posedge dn) begin : dn_timer
    #((window_dn_s + reset_s) * 1.0e9);
    dn_late = dn;
  end

  always @(negedge dn) begin
    disable dn_timer;
    dn_late = 1'b0;
  end

  // PUMP
  logic up_on, dn_on;
  assign up_on = en && up && (!dz || up_late);
  assign dn_on = en && dn && (!dz || dn_late);
  assign i_out = current_a * ((dn_on ? 1.0 : 0.0) - (up_on ? 1.0 : 0.0));

  assign fire = dz && (up_late || dn_late);

endmodule
