// Start-up sequencer, lock and reference watch, and register block of the Bauquad PLL.
module pll_ctrl (
  input  logic       ref_clk,    // reference, 75 MHz (the pad signal ref_in)
  input  logic       rst_n,      // asynchronous, active low; the rails are up before release
  input  logic       div_clk,    // divider output div, up to 125 MHz during the search
  input  logic       fire,       // dzpump flag, asynchronous, runts down to 0.2 ns
  input  logic       reg_we,     // register port, synchronous to ref_clk
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       en_bias, en_ldo, fast,
  output logic [4:0] band,       // band4 ... band0
  output logic [1:0] s,          // swallow count, N = 6 + s (s1 s0)
  output logic       preset, en_ss, en_fll, dz,
  output logic       locked, lost_ref, cal_failed
);

  // SEQUENCE TIMES IN REFERENCE CYCLES
  localparam logic [7:0] FAST_CYCLES     = 8'd75;   // 1 us
  localparam logic [7:0] PRESET_CYCLES   = 8'd113;  // the search starts 2.5 us after reset
  localparam logic [7:0] SETTLE_CYCLES   = 8'd15;   // 200 ns
  localparam logic [7:0] SHORT_WINDOW    = 8'd32;
  localparam logic [7:0] LONG_WINDOW     = 8'd128;
  localparam logic [7:0] HELPER_CYCLES   = 8'd150;  // 2 us
  localparam logic [7:0] HANDOVER_CYCLES = 8'd112;  // 1.5 us
  localparam logic [7:0] WATCH_WINDOW    = 8'd32;
  localparam logic [1:0] BAND_RETRIES    = 2'd3;
  localparam logic [1:0] LOCK_RESTARTS   = 2'd3;

  // The reference domain sees the end of a loss 8 returned cycles after the first returned edge (its
  // own synchroniser, the acknowledge and the lost flag's way back). It waits 56 more and restarts the
  // helper on the 64th returned cycle.
  localparam logic [7:0] RETURN_CYCLES   = 8'd56;

  // Counted from the last reference edge, the first quiet divider edge is at most the fourth, and it
  // turns the pumps off. A quiet count of 13 then raises lost_ref on the 16th divider edge.
  localparam logic [3:0] LOST_GAP        = 4'd13;

  typedef enum logic [3:0] {
    REGULATOR     = 4'd0,
    PRESET        = 4'd1,
    SEARCH_SETTLE = 4'd2,
    SEARCH_COUNT  = 4'd3,
    HELPER        = 4'd4,
    HELPER_COUNT  = 4'd5,
    HANDOVER      = 4'd6,
    LOCK_COUNT    = 4'd7,
    LOCKED        = 4'd8,
    REF_LOST      = 4'd9,
    REF_RETURN    = 4'd10,
    CAL_FAILED    = 4'd11
  } state_t;

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int i = 8; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // RESET SYNCHRONISERS
  logic ref_rst_n, div_rst_n;

  pll_sync u_ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
  pll_sync u_div_reset (.clk(div_clk), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));

  // REFERENCE ACTIVITY
  // The Gray count moves on the rising edge. The divider domain takes it on div's falling edge, two or
  // three ring cycles after a locked divider edge and well clear of the reference edges.
  logic [3:0] ref_count, ref_gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count + 4'd1;
      ref_gray  <= (ref_count + 4'd1) ^ ((ref_count + 4'd1) >> 1);
    end

  // DIVIDER EDGE COUNT
  logic [9:0] div_count, div_gray;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 10'd1;
      div_gray  <= (div_count + 10'd1) ^ ((div_count + 10'd1) >> 1);
    end

  // REFERENCE WATCH, DIVIDER DOMAIN
  logic [3:0] ref_seen, ref_seen_last;
  logic [3:0] gap;                          // divider edges without reference movement
  logic       lost_ack, lost_ack_div;
  logic       pumps_off, stalled, lost;

  pll_sync #(.WIDTH(4), .FIRST_FALLING(1'b1)) u_ref_to_div (
    .clk(div_clk), .rst_n(div_rst_n), .d(ref_gray), .q(ref_seen)
  );
  pll_sync u_ack_to_div (.clk(div_clk), .rst_n(div_rst_n), .d(lost_ack), .q(lost_ack_div));

  wire ref_moved = ref_seen != ref_seen_last;
  wire lost_next = (!ref_moved && gap >= LOST_GAP - 4'd1) || (lost && !lost_ack_div);

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      ref_seen_last <= '0;
      gap           <= '0;
      pumps_off     <= 1'b0;
      stalled       <= 1'b0;
      lost          <= 1'b0;
    end else begin
      ref_seen_last <= ref_seen;
      if (ref_moved)            gap <= '0;
      else if (gap != LOST_GAP) gap <= gap + 4'd1;
      pumps_off <= !ref_moved || lost_next;
      stalled   <= (!ref_moved && gap != '0) || lost_next;
      lost      <= lost_next;
    end

  // CROSSINGS INTO THE REFERENCE DOMAIN
  // The divider count is sampled on the reference's falling edge, at least 3 ns from a locked divider edge.
  logic [9:0] div_seen;
  logic       lost_seen;

  pll_sync #(.WIDTH(10), .FIRST_FALLING(1'b1), .SECOND_FALLING(1'b1)) u_div_to_ref (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(div_gray), .q(div_seen)
  );
  pll_sync u_lost_to_ref (.clk(ref_clk), .rst_n(ref_rst_n), .d(lost), .q(lost_seen));

  // The count is decoded into a rising-edge flop, which leaves only the decode in the half-cycle path.
  logic [9:0] div_edges;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) div_edges <= '0;
    else            div_edges <= gray_to_binary(div_seen);

  // FIRE CATCHER
  // fire clocks a two-bit Gray counter of its own. A runt is then caught without a reference edge.
  // Only one of its flops has an input that differs from its output, so a runt that upsets that flop
  // still leaves the old code or the new one.
  logic [1:0] fire_gray, fire_seen, fire_seen_last;

  always_ff @(posedge fire or negedge rst_n)
    if (!rst_n) fire_gray <= '0;
    else        fire_gray <= {fire_gray[0], ~fire_gray[1]};

  pll_sync #(.WIDTH(2)) u_fire_to_ref (.clk(ref_clk), .rst_n(ref_rst_n), .d(fire_gray), .q(fire_seen));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) fire_seen_last <= '0;
    else            fire_seen_last <= fire_seen;

  wire fire_event = fire_seen != fire_seen_last;

  // SEQUENCER STATE
  state_t     state, state_next, resume;
  logic [7:0] timer, length;
  logic [9:0] window_start;
  logic       fire_in_window;
  logic [2:0] search_bit;
  logic [1:0] band_retries, lock_restarts;
  logic       band_fixed;
  logic [4:0] best_band;
  logic [9:0] best_error;
  logic       restart_pending, restart_take;
  logic [1:0] ratio;
  logic       override_en;
  logic [4:0] band_override;

  always_comb
    case (state)
      REGULATOR:     length = FAST_CYCLES;
      PRESET:        length = PRESET_CYCLES;
      SEARCH_SETTLE: length = SETTLE_CYCLES;
      SEARCH_COUNT:  length = (search_bit >= 3'd2) ? SHORT_WINDOW : LONG_WINDOW;
      HELPER:        length = HELPER_CYCLES;
      HELPER_COUNT:  length = LONG_WINDOW;
      HANDOVER:      length = HANDOVER_CYCLES;
      LOCK_COUNT:    length = LONG_WINDOW;
      LOCKED:        length = WATCH_WINDOW;
      REF_RETURN:    length = RETURN_CYCLES;
      default:       length = 8'd0;
    endcase

  // WINDOW RESULT
  wire [9:0] window_count = div_edges - window_start;
  wire [9:0] target       = {2'b00, length};
  wire       count_exact  = window_count == target;
  wire       count_high   = window_count > target;
  wire [9:0] distance     = count_high ? window_count - target : target - window_count;
  wire       window_bad   = !count_exact || fire_in_window || fire_event;
  wire       timer_done   = timer == length - 8'd1;

  wire [4:0] search_mask  = 5'b00001 << search_bit;
  wire [4:0] search_kept  = count_high ? band & ~search_mask : band;
  wire       step_up      = !count_high;
  wire       can_step     = !band_fixed && band_retries != BAND_RETRIES
                            && (step_up ? band != 5'd31 : band != 5'd0);
  wire       new_best     = distance < best_error;
  wire       lock_failed  = (state == LOCK_COUNT || state == LOCKED) && timer_done && window_bad;
  wire       search_start = state == PRESET && timer_done && !lost_seen;
  wire       waiting_ref  = state == REF_LOST || state == REF_RETURN;
  wire       counting     = state == SEARCH_COUNT || state == HELPER_COUNT || state == LOCK_COUNT || state == LOCKED;

  // NEXT STATE
  always_comb begin
    state_next   = state;
    restart_take = 1'b0;
    if (lost_seen && state != REF_LOST) begin
      state_next = REF_LOST;
    // A restart asked for during the start-up waits for the search, which takes the new ratio anyway.
    end else if (restart_pending && state != REGULATOR && state != PRESET && !waiting_ref) begin
      state_next   = PRESET;
      restart_take = 1'b1;
    end else begin
      case (state)
        REGULATOR:     if (timer_done) state_next = PRESET;
        PRESET:
          if (timer_done) begin
            if (override_en) state_next = HELPER;
            else             state_next = SEARCH_SETTLE;
          end
        SEARCH_SETTLE: if (timer_done) state_next = SEARCH_COUNT;
        SEARCH_COUNT:
          if (timer_done) begin
            if (search_bit == 3'd0) state_next = HELPER;
            else                    state_next = SEARCH_SETTLE;
          end
        HELPER:        if (timer_done) state_next = HELPER_COUNT;
        HELPER_COUNT:
          if (timer_done) begin
            if (count_exact)   state_next = HANDOVER;
            else if (can_step) state_next = HELPER;
            else               state_next = CAL_FAILED;
          end
        HANDOVER:      if (timer_done) state_next = LOCK_COUNT;
        LOCK_COUNT, LOCKED:
          if (timer_done) begin
            if (!window_bad)                         state_next = LOCKED;
            else if (lock_restarts == LOCK_RESTARTS) state_next = PRESET;
            else                                     state_next = HELPER;
          end
        REF_LOST:      if (!lost_seen) state_next = REF_RETURN;
        REF_RETURN:
          if (timer_done) begin
            if (restart_pending) state_next = PRESET;
            else                 state_next = resume;
            restart_take = restart_pending;
          end
        default:       state_next = state;
      endcase
    end
  end

  // Every entry restarts the timer and the count window, and so does each closed watch window.
  wire enter = state_next != state || restart_take || (state == LOCKED && timer_done);

  // SEQUENCER REGISTERS
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state          <= REGULATOR;
      resume         <= PRESET;
      timer          <= '0;
      window_start   <= '0;
      fire_in_window <= 1'b0;
    end else begin
      state <= state_next;
      if (enter) begin
        timer          <= '0;
        window_start   <= div_edges;
        fire_in_window <= 1'b0;
      end else begin
        timer          <= timer + 8'd1;
        fire_in_window <= fire_in_window || fire_event;
      end
      if (state_next == REF_LOST && state != REF_LOST && state != REF_RETURN)
        case (state)
          REGULATOR, PRESET, SEARCH_SETTLE, SEARCH_COUNT: resume <= PRESET;
          CAL_FAILED:                                     resume <= CAL_FAILED;
          default:                                        resume <= HELPER;
        endcase
    end

  // BAND SEARCH AND RETRIES
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      band         <= 5'b10000;
      search_bit   <= 3'd4;
      band_retries <= '0;
      band_fixed   <= 1'b0;
      best_band    <= 5'b10000;
      best_error   <= '1;
    end else if (!restart_take && !(lost_seen && state != REF_LOST)) begin
      case (state)
        PRESET:
          if (timer_done) begin
            band         <= override_en ? band_override : 5'b10000;
            search_bit   <= 3'd4;
            band_retries <= '0;
            band_fixed   <= override_en;
            best_error   <= '1;
          end
        SEARCH_COUNT:
          if (timer_done) begin
            if (search_bit == 3'd0) band <= search_kept;
            else                    band <= search_kept | (search_mask >> 1);
            search_bit <= search_bit - 3'd1;
          end
        HELPER_COUNT:
          if (timer_done) begin
            if (new_best) begin
              best_band  <= band;
              best_error <= distance;
            end
            if (!count_exact) begin
              if (can_step) begin
                band         <= step_up ? band + 5'd1 : band - 5'd1;
                band_retries <= band_retries + 2'd1;
              end else if (!new_best) begin
                band <= best_band;
              end
            end
          end
        LOCK_COUNT:
          if (timer_done && !window_bad) band_retries <= '0;
        default: ;
      endcase
    end

  // LOCK RESTARTS
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)                          lock_restarts <= '0;
    else if (state_next == LOCKED)           lock_restarts <= '0;
    else if (lock_failed && !restart_take && !lost_seen)
      lock_restarts <= (lock_restarts == LOCK_RESTARTS) ? 2'd0 : lock_restarts + 2'd1;
    else if (restart_take || search_start)   lock_restarts <= '0;

  // LOSS OF REFERENCE HANDSHAKE
  // lost_hold keeps lost_ref up from the acknowledge until the helper restarts.
  logic lost_hold;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      lost_ack  <= 1'b0;
      lost_hold <= 1'b0;
    end else begin
      lost_ack  <= state_next == REF_LOST;
      lost_hold <= state_next == REF_LOST || state_next == REF_RETURN;
    end

  // OUTPUTS
  // Every analog control comes from a flop decoded from the next state, to avoid glitches.
  logic en_fll_seq, en_ss_seq, locked_seq;

  function automatic logic [4:0] controls(input state_t st);   // fast preset en_fll en_ss dz
    case (st)
      REGULATOR:                                       return 5'b11000;
      PRESET, SEARCH_SETTLE, SEARCH_COUNT, CAL_FAILED: return 5'b01000;
      HELPER, HELPER_COUNT:                            return 5'b00100;
      HANDOVER, LOCK_COUNT, LOCKED:                    return 5'b00111;
      default:                                         return 5'b00000;
    endcase
  endfunction

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      en_bias    <= 1'b0;
      en_ldo     <= 1'b0;
      fast       <= 1'b0;
      preset     <= 1'b0;
      en_fll_seq <= 1'b0;
      en_ss_seq  <= 1'b0;
      dz         <= 1'b0;
      locked_seq <= 1'b0;
      cal_failed <= 1'b0;
    end else begin
      en_bias    <= 1'b1;
      en_ldo     <= 1'b1;
      {fast, preset, en_fll_seq, en_ss_seq, dz} <= controls(state_next);
      locked_seq <= state_next == LOCKED;
      cal_failed <= state_next == CAL_FAILED;
    end

  // The divider domain turns both pumps off and drops locked by itself, because the reference domain
  // stops with its clock. A divider that runs fast can see one quiet edge, which blanks the pumps for a
  // cycle, and locked waits for a second one to avoid such a glitch.
  assign en_fll   = en_fll_seq && !pumps_off;
  assign en_ss    = en_ss_seq && !pumps_off;
  assign locked   = locked_seq && !stalled;
  assign lost_ref = lost || lost_hold;
  assign s        = ratio;

  // REGISTERS
  wire       control_write  = reg_we && reg_addr == 4'h0;
  wire       override_write = reg_we && reg_addr == 4'h1;
  wire       status_write   = reg_we && reg_addr == 4'h2;
  wire       lost_lock_set  = state == LOCKED && state_next != LOCKED && !restart_take;
  logic      lost_lock;
  logic [7:0] last_count;

  // This group is released by rst_n itself to take a write on the first reference edge after reset.
  // Its flops load their reset values unless written, which makes the asynchronous release safe.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ratio           <= 2'd2;
      override_en     <= 1'b0;
      band_override   <= '0;
      restart_pending <= 1'b0;
      lost_lock       <= 1'b0;
    end else begin
      if (control_write) begin
        ratio       <= reg_wdata[1:0];
        override_en <= reg_wdata[2];
      end
      if (override_write) band_override <= reg_wdata[4:0];
      if (control_write && (reg_wdata[3] || reg_wdata[1:0] != ratio)) restart_pending <= 1'b1;
      else if (restart_take || search_start)                           restart_pending <= 1'b0;
      if (lost_lock_set)                     lost_lock <= 1'b1;
      else if (status_write && reg_wdata[3]) lost_lock <= 1'b0;
    end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) last_count <= '0;
    else if (timer_done && counting)
      last_count <= (window_count > 10'd255) ? 8'd255 : window_count[7:0];

  /* verilator lint_off UNUSEDSIGNAL */
  wire [2:0] unused_wdata = reg_wdata[7:5];  // no register holds these bits
  /* verilator lint_on UNUSEDSIGNAL */

  always_comb
    case (reg_addr)
      4'h0:    reg_rdata = {5'b0, override_en, ratio};
      4'h1:    reg_rdata = {3'b0, band_override};
      4'h2:    reg_rdata = {state, lost_lock, cal_failed, lost_seen || lost_hold, locked};
      4'h3:    reg_rdata = {3'b0, band};
      4'h4:    reg_rdata = last_count;
      default: reg_rdata = 8'h00;
    endcase

endmodule
