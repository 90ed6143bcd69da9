// ----------------------------------------------------------------------------
// dll_control.sv    sequencer, lock detector and register block
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dll_control (
    input  logic        det_clk,
    input  logic        rst_n,
    input  logic        cfg_clk,

    input  logic        decision,
    input  logic        vctrl_high,
    input  logic        vctrl_low,

    output logic [1:0]  band,
    output logic        autozero,
    output logic [6:0]  trim,
    output logic        coarse,
    output logic        pump_enable,
    output logic        vctrl_reset,

    output logic        locked,
    output logic        no_lock,
    output logic        az_fail,

    input  logic        cfg_write,
    input  logic [3:0]  cfg_address,
    input  logic [15:0] cfg_write_data,
    output logic [15:0] cfg_read_data
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [3:0] ADDRESS_STATUS            = 4'd0;
    localparam logic [3:0] ADDRESS_LOCK_WINDOW       = 4'd1;
    localparam logic [3:0] ADDRESS_UNLOCK_WINDOW     = 4'd2;
    localparam logic [3:0] ADDRESS_UNLOCK_COUNT      = 4'd3;
    localparam logic [3:0] ADDRESS_BAND_END_HOLD     = 4'd4;
    localparam logic [3:0] ADDRESS_BAND_END_VOTES    = 4'd5;
    localparam logic [3:0] ADDRESS_SETTLE_CYCLES     = 4'd6;
    localparam logic [3:0] ADDRESS_RETRY_INTERVAL    = 4'd7;
    localparam logic [3:0] ADDRESS_CLOCK_TIMEOUT     = 4'd8;
    localparam logic [3:0] ADDRESS_REFRESH_INTERVAL  = 4'd9;
    localparam logic [3:0] ADDRESS_INTERVAL_MEASURED = 4'd10;
    localparam logic [3:0] ADDRESS_INTERVAL_STORED   = 4'd11;
    localparam logic [3:0] ADDRESS_SEQUENCER         = 4'd12;
    localparam logic [3:0] ADDRESS_CONTROL           = 4'd13;
    localparam logic [3:0] ADDRESS_RATE_TOLERANCE    = 4'd14;
    localparam logic [3:0] ADDRESS_BIAS_WAIT         = 4'd15;

    localparam logic [6:0] TRIM_MIDSCALE = 7'd64;
    localparam logic [6:0] TRIM_TOP      = 7'd127;
    localparam logic [3:0] VOTES         = 4'd8;
    localparam logic [3:0] VOTE_HALF     = 4'd4;
    localparam logic [5:0] VOTE_MIDPOINT = 6'd16;
    localparam logic [1:0] BAND_LAST     = 2'd3;

    typedef enum logic [3:0] {
        STATE_ZERO_START        = 4'd0,
        STATE_ZERO_SEARCH       = 4'd1,
        STATE_VOTE              = 4'd2,
        STATE_BAND_ENTRY        = 4'd3,
        STATE_COARSE            = 4'd4,
        STATE_FINE              = 4'd5,
        STATE_LOCKED            = 4'd6,
        STATE_REFRESH_PRESENT   = 4'd7,
        STATE_REFRESH_NEIGHBOUR = 4'd8,
        STATE_REFRESH_END       = 4'd9,
        STATE_NO_LOCK           = 4'd10,
        STATE_BIAS_WAIT         = 4'd11
    } sequencer_state;

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    logic       clock_fault;
    logic       sequencer_reset;
    logic [1:0] cfg_reset_sync;
    logic [1:0] det_base_reset_sync;
    logic [1:0] det_reset_sync;
    logic       cfg_reset_n;
    logic       det_base_reset_n;
    logic       det_reset_n;
    logic       det_reset_request_n;

    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n) cfg_reset_sync <= 2'b00;
        else        cfg_reset_sync <= {cfg_reset_sync[0], 1'b1};

    // The heartbeat divider takes only the external reset. A clock fault must
    // not stop it, because its heartbeat is what ends the fault.
    always_ff @(posedge det_clk or negedge rst_n)
        if (!rst_n) det_base_reset_sync <= 2'b00;
        else        det_base_reset_sync <= {det_base_reset_sync[0], 1'b1};

    // The external reset, a clock fault and the hold bit clear the sequencer
    // at once, and the release waits for two det_clk edges.
    assign det_reset_request_n = rst_n & ~sequencer_reset;

    always_ff @(posedge det_clk or negedge det_reset_request_n)
        if (!det_reset_request_n) det_reset_sync <= 2'b00;
        else                      det_reset_sync <= {det_reset_sync[0], 1'b1};

    assign cfg_reset_n      = cfg_reset_sync[1];
    assign det_base_reset_n = det_base_reset_sync[1];
    assign det_reset_n      = det_reset_sync[1];

    // ------------------------------------------------------------------------
    // Configuration registers
    // ------------------------------------------------------------------------
    logic [5:0]  lock_window;
    logic [5:0]  unlock_window;
    logic [3:0]  unlock_count;
    logic [5:0]  band_end_hold;
    logic [5:0]  band_end_votes;
    logic [3:0]  settle_cycles;
    logic [15:0] retry_interval;
    logic [15:0] clock_timeout;
    logic [15:0] refresh_interval;
    logic [2:0]  rate_tolerance;
    logic [9:0]  bias_wait;
    logic        sequencer_hold;

    always_ff @(posedge cfg_clk or negedge cfg_reset_n) begin
        if (!cfg_reset_n) begin
            lock_window      <= 6'd6;
            unlock_window    <= 6'd12;
            unlock_count     <= 4'd4;
            band_end_hold    <= 6'd8;
            band_end_votes   <= 6'd24;
            settle_cycles    <= 4'd1;
            retry_interval   <= 16'd1024;
            clock_timeout    <= 16'd1024;
            refresh_interval <= 16'd256;
            rate_tolerance   <= 3'd3;
            bias_wait        <= 10'd320;
            sequencer_hold   <= 1'b0;
        end else if (cfg_write) begin
            case (cfg_address)
                ADDRESS_LOCK_WINDOW:      lock_window      <= cfg_write_data[5:0];
                ADDRESS_UNLOCK_WINDOW:    unlock_window    <= cfg_write_data[5:0];
                ADDRESS_UNLOCK_COUNT:     unlock_count     <= cfg_write_data[3:0];
                ADDRESS_BAND_END_HOLD:    band_end_hold    <= cfg_write_data[5:0];
                ADDRESS_BAND_END_VOTES:   band_end_votes   <= cfg_write_data[5:0];
                ADDRESS_SETTLE_CYCLES:    settle_cycles    <= cfg_write_data[3:0];
                ADDRESS_RETRY_INTERVAL:   retry_interval   <= cfg_write_data;
                ADDRESS_CLOCK_TIMEOUT:    clock_timeout    <= cfg_write_data;
                ADDRESS_REFRESH_INTERVAL: refresh_interval <= cfg_write_data;
                ADDRESS_RATE_TOLERANCE:   rate_tolerance   <= cfg_write_data[2:0];
                ADDRESS_BIAS_WAIT:        bias_wait        <= cfg_write_data[9:0];
                ADDRESS_CONTROL:          sequencer_hold   <= cfg_write_data[0];
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Status synchronisers
    // ------------------------------------------------------------------------
    sequencer_state state;
    logic           trim_ready;
    logic [16:0]    status_det;
    logic [16:0]    status_meta;
    logic [16:0]    status_cfg;
    logic [3:0]     status_state;
    logic [6:0]     status_trim;
    logic [1:0]     status_band;
    logic           status_trim_ready;
    logic [2:0]     status_flags;

    assign status_det = {state, trim, band, trim_ready, az_fail, no_lock, locked};

    // Band and trim cross bit by bit. They change seldom, so a read that
    // lands on a change is simply repeated.
    always_ff @(posedge cfg_clk or negedge cfg_reset_n)
        if (!cfg_reset_n) begin
            status_meta <= '0;
            status_cfg  <= '0;
        end else begin
            status_meta <= status_det;
            status_cfg  <= status_meta;
        end

    assign {status_state, status_trim, status_band, status_trim_ready, status_flags} = status_cfg;

    // ------------------------------------------------------------------------
    // Heartbeat
    // ------------------------------------------------------------------------
    logic [5:0]  heartbeat_count;
    logic [2:0]  heartbeat_sync;
    logic        heartbeat_edge;
    logic        trim_ready_previous;
    logic        trim_ready_rise;
    logic [15:0] interval_count;
    logic [15:0] interval_measured;
    logic [15:0] interval_stored;
    logic [15:0] interval_difference;
    logic        edge_seen;
    logic        interval_complete;
    logic        measured_valid;
    logic        stored_valid;
    logic        store_pending;
    logic        timed_out;
    logic        rate_changed;

    always_ff @(posedge det_clk or negedge det_base_reset_n)
        if (!det_base_reset_n) heartbeat_count <= '0;
        else                   heartbeat_count <= heartbeat_count + 6'd1;

    always_ff @(posedge cfg_clk or negedge cfg_reset_n)
        if (!cfg_reset_n) heartbeat_sync <= '0;
        else              heartbeat_sync <= {heartbeat_sync[1:0], heartbeat_count[5]};

    assign heartbeat_edge    = heartbeat_sync[1] & ~heartbeat_sync[2];
    assign interval_complete = heartbeat_edge & edge_seen;
    assign trim_ready_rise   = status_trim_ready & ~trim_ready_previous;

    // interval check
    assign interval_difference = (interval_count > interval_stored) ? interval_count - interval_stored
                                                                     : interval_stored - interval_count;
    assign rate_changed = interval_complete & stored_valid &
                          (interval_difference > (interval_stored >> rate_tolerance));
    assign timed_out    = interval_count >= clock_timeout;

    always_ff @(posedge cfg_clk or negedge cfg_reset_n) begin
        if (!cfg_reset_n) begin
            interval_count      <= '0;
            interval_measured   <= '0;
            interval_stored     <= '0;
            edge_seen           <= 1'b0;
            measured_valid      <= 1'b0;
            stored_valid        <= 1'b0;
            store_pending       <= 1'b0;
            trim_ready_previous <= 1'b0;
            clock_fault         <= 1'b0;
            sequencer_reset     <= 1'b0;
        end else begin
            trim_ready_previous <= status_trim_ready;
            clock_fault         <= timed_out | rate_changed;
            sequencer_reset     <= timed_out | rate_changed | sequencer_hold;

            // gap counter
            if (heartbeat_edge)
                interval_count <= 16'd1;
            else if (interval_count != 16'hffff)
                interval_count <= interval_count + 16'd1;

            if (heartbeat_edge)  edge_seen <= 1'b1;
            else if (timed_out)  edge_seen <= 1'b0;

            if (interval_complete) interval_measured <= interval_count;

            if (timed_out)              measured_valid <= 1'b0;
            else if (interval_complete) measured_valid <= 1'b1;

            // stored interval
            if (timed_out || rate_changed) begin
                stored_valid  <= 1'b0;
                store_pending <= 1'b0;
            end else if (trim_ready_rise && measured_valid) begin
                interval_stored <= interval_measured;
                stored_valid    <= 1'b1;
                store_pending   <= 1'b0;
            end else if (trim_ready_rise) begin
                store_pending <= 1'b1;
            end else if (interval_complete && store_pending) begin
                interval_stored <= interval_count;
                stored_valid    <= 1'b1;
                store_pending   <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Register read-back
    // ------------------------------------------------------------------------
    always_comb begin
        cfg_read_data = '0;
        case (cfg_address)
            ADDRESS_STATUS:            cfg_read_data = {1'b0, status_trim, 1'b0, stored_valid,
                                                        status_band, clock_fault, status_flags};
            ADDRESS_LOCK_WINDOW:       cfg_read_data = {10'd0, lock_window};
            ADDRESS_UNLOCK_WINDOW:     cfg_read_data = {10'd0, unlock_window};
            ADDRESS_UNLOCK_COUNT:      cfg_read_data = {12'd0, unlock_count};
            ADDRESS_BAND_END_HOLD:     cfg_read_data = {10'd0, band_end_hold};
            ADDRESS_BAND_END_VOTES:    cfg_read_data = {10'd0, band_end_votes};
            ADDRESS_SETTLE_CYCLES:     cfg_read_data = {12'd0, settle_cycles};
            ADDRESS_RETRY_INTERVAL:    cfg_read_data = retry_interval;
            ADDRESS_CLOCK_TIMEOUT:     cfg_read_data = clock_timeout;
            ADDRESS_REFRESH_INTERVAL:  cfg_read_data = refresh_interval;
            ADDRESS_INTERVAL_MEASURED: cfg_read_data = interval_measured;
            ADDRESS_INTERVAL_STORED:   cfg_read_data = interval_stored;
            ADDRESS_SEQUENCER:         cfg_read_data = {12'd0, status_state};
            ADDRESS_CONTROL:           cfg_read_data = {15'd0, sequencer_hold};
            ADDRESS_RATE_TOLERANCE:    cfg_read_data = {13'd0, rate_tolerance};
            ADDRESS_BIAS_WAIT:         cfg_read_data = {6'd0, bias_wait};
            default:                   cfg_read_data = '0;
        endcase
    end

    // ------------------------------------------------------------------------
    // Decision capture
    // ------------------------------------------------------------------------
    logic decision_held;
    logic vctrl_high_held;
    logic vctrl_low_held;

    // The comparator and the monitor resolve inside the capture window of the
    // rising edge that clocks them, so their outputs are taken on the falling
    // edge. These are the only half-cycle paths in the design.
    always_ff @(negedge det_clk or negedge det_reset_n)
        if (!det_reset_n) begin
            decision_held   <= 1'b0;
            vctrl_high_held <= 1'b0;
            vctrl_low_held  <= 1'b0;
        end else begin
            decision_held   <= decision;
            vctrl_high_held <= vctrl_high;
            vctrl_low_held  <= vctrl_low;
        end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [4:0]  settle_count;
    logic [3:0]  sample_count;
    logic [3:0]  sample_ones;
    logic [3:0]  sample_ones_next;
    logic        settled;
    logic        samples_done;

    logic [2:0]  search_bit;
    logic [6:0]  search_mask;
    logic [6:0]  search_code;
    logic        reads_high;

    logic [6:0]  vote_low_code;
    logic [4:0]  vote_low_ones;
    logic [4:0]  vote_high_ones;
    logic [4:0]  vote_high_total;
    logic [5:0]  vote_sum;
    logic [6:0]  vote_preferred;
    logic [6:0]  vote_choice;
    logic [1:0]  vote_phase;
    logic [1:0]  vote_last_phase;
    logic        refreshing;

    logic [6:0]  refresh_code;
    logic [3:0]  refresh_ones;
    logic [4:0]  pair_sum;
    logic        neighbour_lower;
    logic [6:0]  pair_low_code;
    logic [6:0]  pair_nearer;
    logic [15:0] refresh_timer;
    logic [15:0] retry_timer;
    logic [9:0]  bias_timer;

    logic [4:0]  window_count;
    logic [5:0]  window_ones;
    logic [5:0]  window_ones_next;
    logic [5:0]  window_distance;
    logic        window_end;
    logic        window_quiet;
    logic        window_noisy;
    logic [5:0]  too_fast_tally;
    logic [5:0]  too_fast_next;
    logic [5:0]  too_slow_tally;
    logic [5:0]  too_slow_next;
    logic        too_slow;
    logic [5:0]  low_run;
    logic [5:0]  high_run;
    logic [5:0]  low_run_next;
    logic [5:0]  high_run_next;
    logic        low_held;
    logic        high_held;
    logic [3:0]  bad_windows;
    logic        tracking;
    logic        coarse_lock_seen;
    logic        drift_armed;

    // measurement
    assign settled          = settle_count == 5'd0;
    assign sample_ones_next = sample_ones + {3'd0, decision_held};
    assign samples_done     = settled && sample_count == VOTES - 4'd1;
    assign reads_high       = sample_ones_next > VOTE_HALF;

    // binary search
    assign search_mask = 7'd1 << search_bit;
    assign search_code = reads_high ? trim & ~search_mask : trim;

    // Closing vote over 16 decisions a code. Balance lies past the midpoint of
    // the two codes when their ones together fall short of half the decisions,
    // which also settles the case of both codes reading on the same side.
    assign vote_high_total = vote_high_ones + {1'b0, sample_ones_next};
    assign vote_sum        = {1'b0, vote_low_ones} + {1'b0, vote_high_total};
    assign vote_choice     = (vote_sum < VOTE_MIDPOINT) ? vote_low_code + 7'd1 :
                             (vote_sum > VOTE_MIDPOINT) ? vote_low_code :
                                                          vote_preferred;

    // refresh pair, a tie keeping the present code
    assign neighbour_lower = trim < refresh_code;
    assign pair_low_code   = neighbour_lower ? trim : refresh_code;
    assign pair_sum        = {1'b0, refresh_ones} + {1'b0, sample_ones_next};
    assign pair_nearer     = (pair_sum < {1'b0, VOTES}) ? pair_low_code + 7'd1 :
                             (pair_sum > {1'b0, VOTES}) ? pair_low_code :
                                                          refresh_code;

    // lock windows
    assign tracking         = state == STATE_COARSE || state == STATE_FINE || state == STATE_LOCKED;
    assign window_ones_next = window_ones + {5'd0, decision_held};
    assign window_end       = window_count == 5'd31;
    assign window_distance  = (window_ones_next >= 6'd16) ? (window_ones_next - 6'd16) << 1
                                                          : (6'd16 - window_ones_next) << 1;
    assign window_quiet     = window_distance <= lock_window;
    assign window_noisy     = window_distance > unlock_window;
    assign too_fast_next    = too_fast_tally + {5'd0, vctrl_high_held & ~decision_held};
    assign too_slow_next    = too_slow_tally + {5'd0, vctrl_low_held & decision_held};

    // band ends
    assign low_run_next  = !vctrl_low_held  ? 6'd0 : (low_run  == 6'd63) ? low_run  : low_run  + 6'd1;
    assign high_run_next = !vctrl_high_held ? 6'd0 : (high_run == 6'd63) ? high_run : high_run + 6'd1;
    assign low_held      = tracking && low_run_next  >= band_end_hold;
    assign high_held     = tracking && high_run_next >= band_end_hold && drift_armed && band != 2'd0;

    // A lock point inside band 3's vctrl_low guard has no band beyond it, so band 3 ends
    // only when the decisions keep asking for more delay there, as band 0 ends when too fast.
    assign too_slow      = tracking && band == BAND_LAST && window_end && too_slow_next >= band_end_votes;

    always_ff @(posedge det_clk or negedge det_reset_n) begin
        if (!det_reset_n) begin
            state            <= STATE_BIAS_WAIT;
            band             <= 2'd0;
            autozero         <= 1'b1;
            trim             <= TRIM_MIDSCALE;
            coarse           <= 1'b1;
            pump_enable      <= 1'b0;
            vctrl_reset      <= 1'b1;
            locked           <= 1'b0;
            no_lock          <= 1'b0;
            az_fail          <= 1'b0;
            trim_ready       <= 1'b0;
            settle_count     <= '0;
            sample_count     <= '0;
            sample_ones      <= '0;
            search_bit       <= 3'd6;
            vote_low_code    <= '0;
            vote_low_ones    <= '0;
            vote_high_ones   <= '0;
            vote_preferred   <= '0;
            vote_phase       <= '0;
            vote_last_phase  <= '0;
            refreshing       <= 1'b0;
            refresh_code     <= '0;
            refresh_ones     <= '0;
            refresh_timer    <= '0;
            retry_timer      <= '0;
            bias_timer       <= '0;
            window_count     <= '0;
            window_ones      <= '0;
            too_fast_tally   <= '0;
            too_slow_tally   <= '0;
            low_run          <= '0;
            high_run         <= '0;
            bad_windows      <= '0;
            coarse_lock_seen <= 1'b0;
            drift_armed      <= 1'b0;
        end else begin

            // settle, then eight decisions
            if (!settled)
                settle_count <= settle_count - 5'd1;
            else if (sample_count != VOTES) begin
                sample_count <= sample_count + 4'd1;
                sample_ones  <= sample_ones_next;
            end

            // windows and runs while tracking
            if (tracking) begin
                window_count   <= window_count + 5'd1;
                window_ones    <= window_end ? 6'd0 : window_ones_next;
                too_fast_tally <= window_end ? 6'd0 : too_fast_next;
                too_slow_tally <= window_end ? 6'd0 : too_slow_next;
                low_run        <= low_run_next;
                high_run       <= high_run_next;
            end

            // too slow at the last band
            if (too_slow) begin
                state       <= STATE_NO_LOCK;
                no_lock     <= 1'b1;
                locked      <= 1'b0;
                pump_enable <= 1'b0;
                retry_timer <= '0;

            // band end or drift
            end else if ((low_held && band != BAND_LAST) || high_held) begin
                state        <= STATE_BAND_ENTRY;
                band         <= low_held ? band + 2'd1 : band - 2'd1;
                vctrl_reset  <= 1'b1;
                pump_enable  <= 1'b0;
                coarse       <= 1'b1;
                locked       <= 1'b0;
                drift_armed  <= 1'b0;
                bad_windows  <= '0;
                settle_count <= {1'b0, settle_cycles} + 5'd1;

            end else begin
                case (state)

                    // The bias reference settles within 0.81 us of power-up at ss, so
                    // auto-zero after a det_clk reset waits for settled mixer currents.
                    STATE_BIAS_WAIT: begin
                        if (bias_timer + 10'd1 >= bias_wait)
                            state <= STATE_ZERO_START;
                        else
                            bias_timer <= bias_timer + 10'd1;
                    end

                    // auto-zero search
                    STATE_ZERO_START: begin
                        trim         <= TRIM_MIDSCALE;
                        search_bit   <= 3'd6;
                        settle_count <= {1'b0, settle_cycles} + 5'd1;
                        sample_count <= '0;
                        sample_ones  <= '0;
                        state        <= STATE_ZERO_SEARCH;
                    end

                    STATE_ZERO_SEARCH: begin
                        if (samples_done) begin
                            settle_count <= {1'b0, settle_cycles} + 5'd1;
                            sample_count <= '0;
                            sample_ones  <= '0;
                            if (search_bit != 3'd0) begin
                                trim       <= search_code | (search_mask >> 1);
                                search_bit <= search_bit - 3'd1;
                            end else if (search_code == TRIM_TOP) begin
                                trim        <= TRIM_TOP;
                                az_fail     <= 1'b1;
                                autozero    <= 1'b0;
                                trim_ready  <= 1'b1;
                                band        <= 2'd0;
                                vctrl_reset <= 1'b1;
                                state       <= STATE_BAND_ENTRY;
                            end else begin
                                trim           <= search_code;
                                vote_low_code  <= search_code;
                                vote_low_ones  <= '0;
                                vote_high_ones <= '0;
                                vote_preferred  <= search_code;
                                vote_phase      <= 2'd0;
                                vote_last_phase <= 2'd3;
                                refreshing     <= 1'b0;
                                state          <= STATE_VOTE;
                            end
                        end
                    end

                    // Closing vote between a code and the next. The codes are
                    // visited in turn, so the one near balance is always entered
                    // from the other's side and hysteresis cannot tie the vote.
                    STATE_VOTE: begin
                        if (samples_done) begin
                            settle_count <= {1'b0, settle_cycles} + 5'd1;
                            sample_count <= '0;
                            sample_ones  <= '0;
                            if (!vote_phase[0]) begin
                                vote_low_ones <= vote_low_ones + {1'b0, sample_ones_next};
                                trim          <= vote_low_code + 7'd1;
                                vote_phase    <= vote_phase + 2'd1;
                            end else if (vote_phase != vote_last_phase) begin
                                vote_high_ones <= vote_high_total;
                                trim           <= vote_low_code;
                                vote_phase     <= vote_phase + 2'd1;
                            end else begin
                                trim     <= vote_choice;
                                autozero <= 1'b0;
                                if (refreshing) begin
                                    state <= STATE_REFRESH_END;
                                end else begin
                                    az_fail     <= vote_choice == 7'd0 || vote_choice == TRIM_TOP;
                                    trim_ready  <= 1'b1;
                                    band        <= 2'd0;
                                    vctrl_reset <= 1'b1;
                                    state       <= STATE_BAND_ENTRY;
                                end
                            end
                        end
                    end

                    // vctrl reset at band entry
                    STATE_BAND_ENTRY: begin
                        if (settled) begin
                            vctrl_reset    <= 1'b0;
                            pump_enable    <= 1'b1;
                            window_count   <= '0;
                            window_ones    <= '0;
                            too_fast_tally <= '0;
                            too_slow_tally <= '0;
                            low_run        <= '0;
                            high_run       <= '0;
                            state          <= STATE_COARSE;
                        end
                    end

                    // coarse acquisition
                    STATE_COARSE: begin
                        if (window_end) begin
                            if (window_quiet) begin
                                coarse           <= 1'b0;
                                coarse_lock_seen <= 1'b1;
                                bad_windows      <= '0;
                                state            <= STATE_FINE;
                            end else if (band == 2'd0 && !coarse_lock_seen &&
                                         too_fast_next >= band_end_votes) begin
                                state       <= STATE_NO_LOCK;
                                no_lock     <= 1'b1;
                                pump_enable <= 1'b0;
                                retry_timer <= '0;
                            end
                        end
                    end

                    // fine settling and tracking
                    STATE_FINE, STATE_LOCKED: begin
                        if (window_end && window_noisy && bad_windows + 4'd1 >= unlock_count) begin
                            coarse      <= 1'b1;
                            locked      <= 1'b0;
                            bad_windows <= '0;
                            state       <= STATE_COARSE;
                        end else begin
                            if (window_end)
                                bad_windows <= window_noisy ? bad_windows + 4'd1 : 4'd0;

                            if (state == STATE_FINE) begin
                                if (window_end && window_quiet) begin
                                    locked        <= 1'b1;
                                    no_lock       <= 1'b0;
                                    drift_armed   <= 1'b1;
                                    refresh_timer <= '0;
                                    state         <= STATE_LOCKED;
                                end
                            end else if (refresh_interval != 16'd0 &&
                                         refresh_timer + 16'd1 >= refresh_interval) begin
                                pump_enable  <= 1'b0;
                                autozero     <= 1'b1;
                                refresh_code <= trim;
                                settle_count <= {1'b0, settle_cycles} + 5'd1;
                                sample_count <= '0;
                                sample_ones  <= '0;
                                state        <= STATE_REFRESH_PRESENT;
                            end else begin
                                refresh_timer <= refresh_timer + 16'd1;
                            end
                        end
                    end

                    // refresh at the present code
                    STATE_REFRESH_PRESENT: begin
                        if (samples_done) begin
                            settle_count <= {1'b0, settle_cycles} + 5'd1;
                            sample_count <= '0;
                            sample_ones  <= '0;
                            refresh_ones <= sample_ones_next;
                            if ((reads_high && trim == 7'd0) || (!reads_high && trim == TRIM_TOP)) begin
                                autozero <= 1'b0;
                                state    <= STATE_REFRESH_END;
                            end else begin
                                trim  <= reads_high ? trim - 7'd1 : trim + 7'd1;
                                state <= STATE_REFRESH_NEIGHBOUR;
                            end
                        end
                    end

                    // refresh at the neighbour, then the closing vote on both
                    STATE_REFRESH_NEIGHBOUR: begin
                        if (samples_done) begin
                            settle_count    <= {1'b0, settle_cycles} + 5'd1;
                            sample_count    <= '0;
                            sample_ones     <= '0;
                            vote_low_code   <= pair_low_code;
                            vote_low_ones   <= {1'b0, neighbour_lower ? sample_ones_next : refresh_ones};
                            vote_high_ones  <= {1'b0, neighbour_lower ? refresh_ones : sample_ones_next};
                            vote_preferred  <= pair_nearer;
                            vote_phase      <= 2'd0;
                            vote_last_phase <= 2'd1;
                            refreshing      <= 1'b1;
                            trim            <= pair_low_code;
                            state           <= STATE_VOTE;
                        end
                    end

                    // mux back, settle, resume with the pump
                    STATE_REFRESH_END: begin
                        if (settled) begin
                            pump_enable    <= 1'b1;
                            refresh_timer  <= '0;
                            window_count   <= '0;
                            window_ones    <= '0;
                            too_fast_tally <= '0;
                            too_slow_tally <= '0;
                            low_run        <= '0;
                            high_run       <= '0;
                            state          <= STATE_LOCKED;
                        end
                    end

                    // pump held until the retry
                    STATE_NO_LOCK: begin
                        if (retry_timer + 16'd1 >= retry_interval) begin
                            band             <= 2'd0;
                            autozero         <= 1'b1;
                            vctrl_reset      <= 1'b1;
                            coarse           <= 1'b1;
                            trim_ready       <= 1'b0;
                            coarse_lock_seen <= 1'b0;
                            drift_armed      <= 1'b0;
                            state            <= STATE_ZERO_START;
                        end else begin
                            retry_timer <= retry_timer + 16'd1;
                        end
                    end

                    default: state <= STATE_ZERO_START;
                endcase
            end
        end
    end

endmodule
