// ---------------------------------------------------------------------------
// ardsample_ctrl.sv : control logic of the clock IP
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The submodules share this file, so that one file reads into Yosys, Icarus
// and vlnggen with the top.
/* verilator lint_off DECLFILENAME */

// ---------------------------------------------------------------------------
// Two-flop synchroniser
// ---------------------------------------------------------------------------
module ardsample_ctrl_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= 2'b00;
    else        {q, meta} <= {meta, d};
endmodule

// ---------------------------------------------------------------------------
// Gate counter on div8, read back through a handshake
// ---------------------------------------------------------------------------
module ardsample_ctrl_gate (
  input  logic        clk,
  input  logic        div8,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [8:0]  length,
  output logic        ready,
  output logic        done,
  output logic [11:0] count);

  typedef enum logic [1:0] {G_IDLE, G_OPEN, G_DRAIN} gate_state_t;

  gate_state_t state;
  logic        gate, gate_div8, gate_last, ack, ack_clk, seen;
  logic [8:0]  timer;
  logic [11:0] edges, held;

  // div8 side
  ardsample_ctrl_sync gate_sync (.clk(div8), .rst_n, .d(gate), .q(gate_div8));

  // held is loaded one edge before ack falls, so it is stable whenever the
  // clock side sees ack low after a gate.
  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) begin
      gate_last <= 1'b0;
      ack       <= 1'b0;
      edges     <= '0;
      held      <= '0;
    end else begin
      gate_last <= gate_div8;
      ack       <= gate_last;
      if (gate_div8 && !gate_last)       edges <= 12'd1;
      else if (gate_div8 && edges != '1) edges <= edges + 12'd1;
      if (!gate_div8 && gate_last)       held  <= edges;
    end

  // reference side
  ardsample_ctrl_sync ack_sync (.clk, .rst_n, .d(ack), .q(ack_clk));

  assign ready = (state == G_IDLE) && !ack_clk;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= G_IDLE;
      gate  <= 1'b0;
      timer <= '0;
      seen  <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= G_IDLE;
        gate  <= 1'b0;
      end else begin
        case (state)
          G_IDLE:
            if (start && !ack_clk) begin
              gate  <= 1'b1;
              timer <= length - 9'd1;
              seen  <= 1'b0;
              state <= G_OPEN;
            end
          G_OPEN: begin
            if (ack_clk) seen <= 1'b1;
            if (timer == '0) begin
              gate  <= 1'b0;
              state <= G_DRAIN;
            end else begin
              timer <= timer - 9'd1;
            end
          end
          G_DRAIN: begin
            if (ack_clk) seen <= 1'b1;
            if (seen && !ack_clk) begin
              count <= held;
              done  <= 1'b1;
              state <= G_IDLE;
            end
          end
          default: state <= G_IDLE;
        endcase
      end
    end
endmodule

// ---------------------------------------------------------------------------
// div8 heartbeat and reference watch
// ---------------------------------------------------------------------------
module ardsample_ctrl_watch (
  input  logic clk,
  input  logic div8,
  input  logic rst_n,
  output logic div8_alive,
  output logic ref_lost,
  output logic ref_lost_clk);

  localparam int REF_QUIET = 32;   // div8 cycles without a reference edge
  localparam int REF_BACK  = 16;   // reference edges before the flag drops

  logic [2:0] beat;
  logic       beat_clk, beat_last, ref_toggle, ref_div8, ref_last;
  logic [4:0] quiet;
  logic [3:0] back;

  // heartbeat, one transition every four div8 edges
  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) beat <= '0;
    else        beat <= beat + 3'd1;

  ardsample_ctrl_sync beat_sync (.clk, .rst_n, .d(beat[2]), .q(beat_clk));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) beat_last <= 1'b0;
    else        beat_last <= beat_clk;

  assign div8_alive = beat_clk ^ beat_last;

  // reference watch
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ref_toggle <= 1'b0;
    else        ref_toggle <= ~ref_toggle;

  ardsample_ctrl_sync toggle_sync (.clk(div8), .rst_n, .d(ref_toggle), .q(ref_div8));

  // The flag is held for REF_BACK reference cycles after the reference
  // returns, so that the clock side, stopped meanwhile, still sees it.
  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) begin
      ref_last <= 1'b0;
      quiet    <= '0;
      back     <= '0;
      ref_lost <= 1'b0;
    end else begin
      ref_last <= ref_div8;
      if (ref_div8 != ref_last) begin
        quiet <= '0;
        if (ref_lost) begin
          back <= back + 4'd1;
          if (back == 4'(REF_BACK - 1)) ref_lost <= 1'b0;
        end
      end else if (quiet == 5'(REF_QUIET - 1)) begin
        ref_lost <= 1'b1;
        back     <= '0;
      end else begin
        quiet <= quiet + 5'd1;
      end
    end

  ardsample_ctrl_sync lost_sync (.clk, .rst_n, .d(ref_lost), .q(ref_lost_clk));
endmodule

/* verilator lint_on DECLFILENAME */

// ---------------------------------------------------------------------------
// Control logic
// ---------------------------------------------------------------------------
module ardsample_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div8,
  input  logic        ph_err,
  input  logic        vi_hi,
  input  logic        vi_lo,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [4:0]  coarse,
  output logic [5:0]  fine,
  output logic [2:0]  nsel,
  output logic        kick,
  output logic        track,
  output logic        loop_en,
  output logic        vi_preset,
  output logic        lock,
  output logic        cal_fail);

  // -------------------------------------------------------------------------
  // Timing and codes
  // -------------------------------------------------------------------------
  localparam int KICK_CYCLES    = 24;    // kick held after enable
  localparam int SETTLE_CYCLES  = 72;    // with the kick, 96 cycles to the first count
  localparam int STEP_SETTLE    = 8;     // before each search count
  localparam int WATCHDOG       = 64;    // cycles without div8 before a new kick
  localparam int KICK_TRIES     = 3;
  localparam int SEARCH_RETRIES = 3;     // band moves after a saturated fine search
  localparam int FINE_STEPS     = 4;     // k = 32 counts at most
  localparam int LOCK_CLEAN     = 64;
  localparam int LOSS_ERRORS    = 8;     // ph_err cycles in the last 64
  localparam int RELOCK_CYCLES  = 256;
  localparam int TRACK_WAIT     = 512;
  localparam int LOCK_GATE      = 32;    // k = 4

  localparam logic [4:0] COARSE_START = 5'd16;
  localparam logic [5:0] FINE_START   = 6'd32;

  // register map
  localparam logic [2:0] A_CTRL = 3'd0, A_GAIN = 3'd1, A_CODES = 3'd2, A_STATUS = 3'd3, A_COUNT = 3'd4;

  // design gains in codes per count at k = 8, 5 fractional bits
  localparam logic [7:0] GAIN_COARSE = 8'd10;    // 0.31
  localparam logic [7:0] GAIN_FINE   = 8'd141;   // 4.41

  typedef enum logic [2:0] {S_IDLE, S_KICK, S_SETTLE, S_WAIT, S_COUNT, S_LOCK, S_FAIL} state_t;

  // -------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------
  logic       enable, manual;
  logic [4:0] n_reg;
  logic [7:0] gain_coarse, gain_fine;
  logic [4:0] manual_coarse;
  logic [5:0] manual_fine;

  logic       write_ctrl, n_valid, ctrl_accept, n_change, relock_req;
  logic [4:0] n_write;

  assign write_ctrl  = reg_we && reg_addr == A_CTRL;
  assign n_write     = reg_wdata[5:1];
  assign n_valid     = n_write >= 5'd16 && n_write <= 5'd20;
  assign ctrl_accept = write_ctrl && n_valid;
  assign n_change    = ctrl_accept && n_write != n_reg;
  assign relock_req  = ctrl_accept && reg_wdata[6];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      manual        <= 1'b0;
      n_reg         <= 5'd18;
      gain_coarse   <= GAIN_COARSE;
      gain_fine     <= GAIN_FINE;
      manual_coarse <= COARSE_START;
      manual_fine   <= FINE_START;
    end else if (reg_we) begin
      case (reg_addr)
        A_CTRL:
          if (n_valid) begin
            enable <= reg_wdata[0];
            n_reg  <= n_write;
            manual <= reg_wdata[7];
          end
        A_GAIN: begin
          gain_coarse <= reg_wdata[7:0];
          gain_fine   <= reg_wdata[15:8];
        end
        A_CODES: begin
          manual_coarse <= reg_wdata[4:0];
          manual_fine   <= reg_wdata[10:5];
        end
        default: ;
      endcase
    end

  assign nsel = 3'(n_reg - 5'd16);

  // -------------------------------------------------------------------------
  // Counter and watches
  // -------------------------------------------------------------------------
  state_t      state;
  logic [2:0]  step;
  logic        gate_start, gate_abort, gate_ready, gate_done, started;
  logic [8:0]  gate_length;
  logic [11:0] gate_count;
  logic        div8_alive, ref_lost, ref_lost_clk, ref_lost_last, ref_event;

  logic [1:0]  shift;          // log2(k / 8) of a search step
  logic [1:0]  count_shift;    // log2(k / 4) of the running gate
  logic [11:0] expected;

  assign shift       = step < 3'd2 ? 2'd0 : step < 3'd4 ? 2'd1 : 2'd2;
  assign count_shift = state == S_LOCK ? 2'd0 : shift + 2'd1;
  assign gate_length = state == S_LOCK ? 9'(LOCK_GATE) : 9'd64 << shift;
  assign gate_start  = gate_ready && (state == S_LOCK || (state == S_COUNT && !started));
  assign expected    = {5'd0, n_reg, 2'b00} << count_shift;

  ardsample_ctrl_gate counter (
    .clk, .div8, .rst_n, .start(gate_start), .abort(gate_abort), .length(gate_length),
    .ready(gate_ready), .done(gate_done), .count(gate_count));

  ardsample_ctrl_watch watch (
    .clk, .div8, .rst_n, .div8_alive, .ref_lost, .ref_lost_clk);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ref_lost_last <= 1'b0;
    else        ref_lost_last <= ref_lost_clk;

  assign ref_event = ref_lost_clk && !ref_lost_last;

  // -------------------------------------------------------------------------
  // Code moves
  // -------------------------------------------------------------------------
  // e = count - kN. A move is gain x e x 8 / k, rounded. A fast ring
  // (e > 0) needs a higher coarse code and a lower fine code.
  logic signed [12:0] error;
  logic signed [21:0] product, scaled, coarse_target, fine_target;
  logic [7:0]         gain;
  logic [4:0]         coarse_next;
  logic [5:0]         fine_next;
  logic               count_near, count_close, fine_high, fine_low;

  assign error         = $signed({1'b0, gate_count}) - $signed({1'b0, expected});
  assign gain          = step < 3'd3 ? gain_coarse : gain_fine;
  assign product       = 22'(error) * $signed({14'd0, gain});
  assign scaled        = (product + (22'sd16 <<< shift)) >>> (3'd5 + 3'(shift));
  assign coarse_target = $signed({17'd0, coarse}) + scaled;
  assign fine_target   = $signed({16'd0, fine}) - scaled;
  assign fine_high     = fine_target > 22'sd63;
  assign fine_low      = fine_target < 22'sd0;
  assign coarse_next   = coarse_target < 22'sd0 ? 5'd0 : coarse_target > 22'sd31 ? 5'd31 : coarse_target[4:0];
  assign fine_next     = fine_low ? 6'd0 : fine_high ? 6'd63 : fine_target[5:0];
  assign count_near    = error >= -13'sd1 && error <= 13'sd1;
  assign count_close   = error >= -13'sd2 && error <= 13'sd2;

  // -------------------------------------------------------------------------
  // Sequencer, search, lock and tracker
  // -------------------------------------------------------------------------
  logic [9:0]  timer;
  logic [6:0]  watchdog;
  logic [1:0]  kick_tries, retries, fine_steps;
  logic        locked, count_ok, count_fresh;
  logic [6:0]  clean, errors;
  logic [63:0] window;
  logic [8:0]  lock_timer;
  logic [9:0]  track_wait;
  logic        ph_err_q, vi_hi_q, vi_lo_q;
  logic        bad_n, ref_flag;
  logic [3:0]  loss_count;
  logic [7:0]  track_steps;
  logic [11:0] last_count;
  logic [1:0]  last_shift;
  logic        write_status, watchdog_active;

  assign write_status    = reg_we && reg_addr == A_STATUS;
  assign watchdog_active = state == S_SETTLE || state == S_WAIT || state == S_COUNT || state == S_LOCK;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ph_err_q <= 1'b0;
      vi_hi_q  <= 1'b0;
      vi_lo_q  <= 1'b0;
    end else begin
      ph_err_q <= ph_err;
      vi_hi_q  <= vi_hi;
      vi_lo_q  <= vi_lo;
    end

  // State-entry groups of the sequencer. They assign with <=, so a later
  // assignment in the same branch still wins.
  task automatic open_loop();
    gate_abort <= 1'b1;
    locked     <= 1'b0;
    track      <= 1'b0;
    loop_en    <= 1'b0;
    vi_preset  <= 1'b1;
  endtask

  task automatic start_codes();
    coarse <= COARSE_START;
    fine   <= FINE_START;
  endtask

  task automatic restart_search();
    state   <= S_WAIT;
    step    <= '0;
    retries <= '0;
    timer   <= 10'(STEP_SETTLE - 1);
  endtask

  task automatic clear_lock_window();
    locked      <= 1'b0;
    lock_timer  <= '0;
    clean       <= '0;
    errors      <= '0;
    window      <= '0;
    count_ok    <= 1'b0;
    count_fresh <= 1'b0;
  endtask

  task automatic close_loop();
    state      <= S_LOCK;
    track      <= 1'b1;
    loop_en    <= 1'b1;
    vi_preset  <= 1'b0;
    track_wait <= '0;
    clear_lock_window();
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= S_IDLE;
      step        <= '0;
      timer       <= '0;
      started     <= 1'b0;
      gate_abort  <= 1'b0;
      watchdog    <= '0;
      kick_tries  <= '0;
      retries     <= '0;
      fine_steps  <= '0;
      coarse      <= COARSE_START;
      fine        <= FINE_START;
      kick        <= 1'b1;
      track       <= 1'b0;
      loop_en     <= 1'b0;
      vi_preset   <= 1'b1;
      cal_fail    <= 1'b0;
      locked      <= 1'b0;
      count_ok    <= 1'b0;
      count_fresh <= 1'b0;
      clean       <= '0;
      errors      <= '0;
      window      <= '0;
      lock_timer  <= '0;
      track_wait  <= '0;
      bad_n       <= 1'b0;
      ref_flag    <= 1'b0;
      loss_count  <= '0;
      track_steps <= '0;
      last_count  <= '0;
      last_shift  <= '0;
    end else begin
      gate_abort <= 1'b0;

      // status
      if (write_ctrl && !n_valid)               bad_n <= 1'b1;
      else if (write_status && reg_wdata[2])    bad_n <= 1'b0;
      if (ref_event)                            ref_flag <= 1'b1;
      else if (write_status && reg_wdata[3])    ref_flag <= 1'b0;
      if (write_status && |reg_wdata[7:4])      loss_count <= '0;
      if (write_status && |reg_wdata[15:8])     track_steps <= '0;
      if (gate_done) begin
        last_count <= gate_count;
        last_shift <= count_shift;
      end

      // watchdog
      if (div8_alive || !watchdog_active) watchdog <= '0;
      else if (watchdog != 7'(WATCHDOG))  watchdog <= watchdog + 7'd1;

      // lock window
      if (state == S_LOCK) begin
        window <= {window[62:0], ph_err_q};
        errors <= errors + 7'(ph_err_q) - 7'(window[63]);
        if (ph_err_q)                  clean <= '0;
        else if (clean != 7'(LOCK_CLEAN)) clean <= clean + 7'd1;
      end

      if (!enable) begin
        state     <= S_IDLE;
        kick      <= 1'b1;
        track     <= 1'b0;
        loop_en   <= 1'b0;
        vi_preset <= 1'b1;
        locked    <= 1'b0;
        cal_fail  <= 1'b0;
        gate_abort <= 1'b1;
      end else if (state == S_IDLE) begin
        state      <= S_KICK;
        timer      <= 10'(KICK_CYCLES - 1);
        kick_tries <= '0;
        coarse     <= COARSE_START;
        fine       <= FINE_START;
      end else if (ref_event && state != S_KICK && state != S_FAIL) begin
        // the ring current follows the reference, so settle again
        open_loop();
        start_codes();
        state <= S_SETTLE;
        timer <= 10'(SETTLE_CYCLES - 1);
      end else if (watchdog_active && watchdog == 7'(WATCHDOG)) begin
        open_loop();
        if (kick_tries == 2'(KICK_TRIES)) begin
          state    <= S_FAIL;
          cal_fail <= 1'b1;
        end else begin
          state      <= S_KICK;
          kick       <= 1'b1;
          timer      <= 10'(KICK_CYCLES - 1);
          kick_tries <= kick_tries + 2'd1;
          start_codes();
        end
      end else if (n_change && state != S_KICK && state != S_SETTLE) begin
        // a new N always takes a whole band search
        open_loop();
        start_codes();
        restart_search();
        cal_fail <= 1'b0;
      end else begin
        case (state)
          S_KICK:
            if (timer == '0) begin
              kick  <= 1'b0;
              state <= S_SETTLE;
              timer <= 10'(SETTLE_CYCLES - 1);
            end else begin
              timer <= timer - 10'd1;
            end

          S_SETTLE:
            if (timer == '0) begin
              restart_search();
            end else begin
              timer <= timer - 10'd1;
            end

          S_WAIT:
            if (manual) begin
              coarse <= manual_coarse;
              fine   <= manual_fine;
              close_loop();
            end else if (timer == '0) begin
              state   <= S_COUNT;
              started <= 1'b0;
            end else begin
              timer <= timer - 10'd1;
            end

          S_COUNT: begin
            if (gate_start) started <= 1'b1;
            if (gate_done) begin
              state <= S_WAIT;
              timer <= 10'(STEP_SETTLE - 1);
              if (step < 3'd3) begin
                coarse <= coarse_next;
                step   <= step + 3'd1;
              end else if (step == 3'd3) begin
                fine       <= fine_next;
                step       <= 3'd4;
                fine_steps <= '0;
              end else begin
                fine <= fine_next;
                if ((fine_high && coarse == 5'd0) || (fine_low && coarse == 5'd31)
                    || ((fine_high || fine_low) && retries == 2'(SEARCH_RETRIES))) begin
                  // target out of reach: the codes stay at the end they hit
                  state    <= S_FAIL;
                  cal_fail <= 1'b1;
                end else if (fine_high || fine_low) begin
                  // one band toward the target, then the fine search again
                  coarse  <= fine_high ? coarse - 5'd1 : coarse + 5'd1;
                  fine    <= FINE_START;
                  step    <= 3'd3;
                  retries <= retries + 2'd1;
                end else if (!count_close && fine_steps != 2'(FINE_STEPS - 1)) begin
                  // a gain far off leaves a large error, so count again
                  fine_steps <= fine_steps + 2'd1;
                end else begin
                  close_loop();
                end
              end
            end
          end

          S_LOCK: begin
            if (gate_start) count_fresh <= 1'b1;
            if (gate_done && count_fresh) count_ok <= count_near;

            if (relock_req) begin
              // codes and vi are kept
              clear_lock_window();
            end else if (!locked) begin
              lock_timer <= lock_timer + 9'd1;
              if (clean == 7'(LOCK_CLEAN) && count_ok) begin
                locked     <= 1'b1;
                kick_tries <= '0;
                track_wait <= '0;
              end else if (lock_timer == 9'(RELOCK_CYCLES - 1)) begin
                open_loop();
                start_codes();
                restart_search();
              end
            end else if (errors >= 7'(LOSS_ERRORS) || (gate_done && count_fresh && !count_near)) begin
              clear_lock_window();
              if (loss_count != '1) loss_count <= loss_count + 4'd1;
            end else if (!manual) begin
              // drift tracker
              if (track_wait != '0) begin
                track_wait <= track_wait - 10'd1;
              end else if (vi_hi_q && !vi_lo_q && fine != 6'd63) begin
                fine        <= fine + 6'd1;
                track_wait  <= 10'(TRACK_WAIT - 1);
                track_steps <= track_steps + 8'd1;
              end else if (vi_lo_q && !vi_hi_q && fine != 6'd0) begin
                fine        <= fine - 6'd1;
                track_wait  <= 10'(TRACK_WAIT - 1);
                track_steps <= track_steps + 8'd1;
              end
            end
          end

          S_FAIL:
            if (relock_req) begin
              start_codes();
              restart_search();
              cal_fail <= 1'b0;
            end

          default: state <= S_IDLE;
        endcase
      end
    end

  // The reference watch runs on div8, so lock drops while the reference is
  // stopped and this clock with it.
  assign lock = locked && !ref_lost;

  // -------------------------------------------------------------------------
  // Read port
  // -------------------------------------------------------------------------
  always_comb
    case (reg_addr)
      A_CTRL:   reg_rdata = {8'd0, manual, 1'b0, n_reg, enable};
      A_GAIN:   reg_rdata = {gain_fine, gain_coarse};
      A_CODES:  reg_rdata = {5'd0, fine, coarse};
      A_STATUS: reg_rdata = {track_steps, loss_count, ref_flag, bad_n, cal_fail, lock};
      A_COUNT:  reg_rdata = {2'd0, last_shift, last_count};
      default:  reg_rdata = '0;
    endcase
endmodule
