// ----------------------------------------------------------------------------
// dll_control_check.sv    directed checks of dll_control around a toy loop
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dll_control_check;

    // ------------------------------------------------------------------------
    // Clocks and ports
    // ------------------------------------------------------------------------
    logic        det_clk = 1'b0;
    logic        cfg_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        decision = 1'b0;
    logic        vctrl_high = 1'b0;
    logic        vctrl_low  = 1'b0;
    logic        cfg_write  = 1'b0;
    logic [3:0]  cfg_address = 4'd0;
    logic [15:0] cfg_write_data = 16'd0;
    logic [1:0]  band;
    logic        autozero;
    logic [6:0]  trim;
    logic        coarse;
    logic        pump_enable;
    logic        vctrl_reset;
    logic        locked;
    logic        no_lock;
    logic        az_fail;
    logic [15:0] cfg_read_data;

    real period_ps  = 200.0;
    bit  det_running = 1'b1;

    localparam logic [3:0] STATE_BIAS_WAIT = 4'd11;
    localparam int         BIAS_WAIT       = 320;

    always #2.5 cfg_clk = ~cfg_clk;

    always begin
        if (det_running) begin
            #(period_ps * 8.0 / 1000.0) det_clk = 1'b1;
            #(period_ps * 8.0 / 1000.0) det_clk = 1'b0;
        end else begin
            #1.0;
        end
    end

    dll_control dut (.*);

    // ------------------------------------------------------------------------
    // Toy line, detector and pump
    // ------------------------------------------------------------------------
    real minimum_ps [4] = '{150.0, 210.0, 300.0, 390.0};
    real maximum_ps [4] = '{260.0, 370.0, 530.0, 670.0};
    real guard_share     = 0.08;
    real fine_step_ps    = 0.4;
    real offset_delay_ps = 35.0;
    real slope_mv_per_ps = 2.0;
    real lsb_mv          = 1.5;
    real offset_mv       = 0.0;
    real noise_mv        = 0.0;
    real delay_ps        = 150.0;
    int  seed            = 7;

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    // The comparator samples the logic's outputs before they change at the
    // same edge, as the circuit does.
    always @(posedge det_clk) begin
        real span;
        real input_mv;
        bit  result;
        span = maximum_ps[band] - minimum_ps[band];
        if (autozero)
            input_mv = 0.0;
        else if (delay_ps > period_ps + 2.0 * offset_delay_ps)
            input_mv = 50.0;
        else
            input_mv = slope_mv_per_ps * (period_ps - delay_ps);
        input_mv = input_mv + offset_mv + (real'(trim) - 64.0) * lsb_mv + noise_mv * gaussian();
        result = input_mv > 0.0;

        if (vctrl_reset)
            delay_ps = minimum_ps[band];
        else if (pump_enable)
            delay_ps = delay_ps + (result ? 1.0 : -1.0) * fine_step_ps * (coarse ? 8.0 : 1.0);
        if (delay_ps < minimum_ps[band]) delay_ps = minimum_ps[band];
        if (delay_ps > maximum_ps[band]) delay_ps = maximum_ps[band];

        decision   <= #0.5 result;
        vctrl_high <= #0.5 delay_ps < minimum_ps[band] + guard_share * span;
        vctrl_low  <= #0.5 delay_ps > maximum_ps[band] - guard_share * span;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    int failures = 0;
    int cases    = 0;

    task automatic check(input bit condition, input string what);
        cases++;
        if (!condition) begin
            failures++;
            $display("FAIL %s (band %0d trim %0d locked %0d no_lock %0d az_fail %0d delay %.1f ps)",
                     what, band, trim, locked, no_lock, az_fail, delay_ps);
        end else begin
            $display("pass %s", what);
        end
    endtask

    task automatic restart();
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge det_clk);
    endtask

    task automatic wait_lock(input int limit, output bit seen);
        int cycles;
        seen = 1'b0;
        for (cycles = 0; cycles < limit && !seen; cycles++) begin
            @(posedge det_clk);
            seen = locked;
        end
        $display("lock after %0d detector cycles at %.0f ps", cycles, period_ps);
    endtask

    // Sequencer cycles spent waiting for the bias reference after the next
    // release of the det_clk reset, and whether the outputs held meanwhile.
    task automatic measure_wait(output int cycles, output bit held);
        cycles = 0;
        held   = 1'b1;
        wait (dut.det_reset_n);
        @(negedge det_clk);
        while (dut.state == STATE_BIAS_WAIT) begin
            cycles++;
            held &= autozero && vctrl_reset && !pump_enable && !locked && trim == 7'd64;
            @(negedge det_clk);
        end
    endtask

    task automatic wait_no_lock(input int limit, output bit seen);
        seen = 1'b0;
        for (int k = 0; k < limit && !seen; k++) begin
            @(posedge det_clk);
            seen = no_lock;
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge cfg_clk);
        cfg_address    = address;
        cfg_write_data = value;
        cfg_write      = 1'b1;
        @(negedge cfg_clk);
        cfg_write      = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge cfg_clk);
        cfg_address = address;
        #1;
        value = cfg_read_data;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        bit          seen;
        bit          held;
        bit          waited;
        int          cycles;
        int          autozero_rises;
        int          trim_seen;
        logic [15:0] value;

        // bias wait before the first auto-zero
        period_ps = 200.0;
        restart();
        measure_wait(cycles, held);
        check(cycles == BIAS_WAIT, $sformatf("reset waits %0d cycles for the bias reference", cycles));
        check(held, "outputs hold as at the auto-zero start during the wait");

        // auto-zero against a known offset, no noise
        offset_mv = -10.0 * lsb_mv - 0.3 * lsb_mv;
        restart();
        wait_lock(4000, seen);
        check(seen, "lock at 5 GHz");
        check(band == 0, "lock at 5 GHz in band 0");
        check(trim == 74 || trim == 75, "auto-zero code 74 or 75 for 10.3 LSB");
        check(!az_fail && !no_lock, "no failure flags at 5 GHz");

        // closing vote with noise picks the nearer code
        offset_mv = -20.95 * lsb_mv;
        noise_mv  = 0.5;
        restart();
        wait_lock(4000, seen);
        check(trim == 85, "vote picks code 85 for 20.95 LSB");
        noise_mv  = 0.0;
        offset_mv = 0.0;

        // refresh keeps the code and the lock
        autozero_rises = 0;
        trim_seen      = trim;
        for (int k = 0; k < 1200; k++) begin
            @(posedge det_clk);
            if (autozero && pump_enable == 1'b0 && locked) autozero_rises++;
            if (!locked) break;
        end
        check(locked, "lock held through refreshes");
        check(autozero_rises > 0, "refresh swaps the multiplexer while locked");

        // refresh walks a changed offset back to balance
        offset_mv = -22.2 * lsb_mv;
        noise_mv  = 0.5;
        wait_cycles(1500);
        wait (!autozero);
        check(trim == 86, "refresh follows a 1.25 LSB offset change to code 86");
        offset_mv = -23.9 * lsb_mv;
        noise_mv  = 0.0;
        seen = 1'b1;
        for (int k = 0; k < 1500; k++) begin
            @(posedge det_clk);
            seen &= locked;
        end
        wait (!autozero);
        check(trim == 87, "refresh leaves codes that read low at both, stops at 87 without noise");
        check(seen, "lock held while refresh follows");
        noise_mv = 0.5;
        wait_cycles(1500);
        wait (!autozero);
        check(trim == 88, "refresh with noise settles at the nearer code 88");
        noise_mv  = 0.0;
        offset_mv = 0.0;

        // 2.5 GHz
        period_ps = 400.0;
        restart();
        wait_lock(6000, seen);
        check(seen && band == 2, "lock at 2.5 GHz in band 2");

        // only band 3
        period_ps = 600.0;
        restart();
        wait_lock(8000, seen);
        check(seen && band == 3, "lock at 600 ps in band 3 only");

        // just below a band's top, locked in the next band
        period_ps = 360.0;
        restart();
        wait_lock(8000, seen);
        check(seen && band == 2, "lock point in band 1's guard locks in band 2");

        // phase step in fine tracking
        period_ps = 250.0;
        restart();
        wait_lock(6000, seen);
        delay_ps = delay_ps - 10.0;
        for (int k = 0; k < 300; k++) begin
            @(posedge det_clk);
            if (!locked) break;
        end
        check(locked && band == 0 && coarse == 1'b0, "10 ps step keeps lock, band and fine step");

        // too fast
        period_ps = 120.0;
        restart();
        wait_no_lock(4000, seen);
        check(seen && !locked && !pump_enable, "too fast sets no_lock and holds the pump");

        // too slow
        period_ps = 800.0;
        restart();
        wait_no_lock(8000, seen);
        check(seen && !locked && !pump_enable, "too slow sets no_lock and holds the pump");

        // retry after no_lock finds a returned input
        period_ps = 200.0;
        wait_lock(6000, seen);
        check(seen && !no_lock, "retry after no_lock locks at 5 GHz");

        // retry timer at a steady rate, band 0 held slow until no_lock
        minimum_ps[0] = 230.0;
        restart();
        wait_no_lock(BIAS_WAIT + 4000, seen);
        check(seen, "a slow band 0 sets no_lock at 5 GHz");
        minimum_ps[0] = 150.0;
        seen          = 1'b0;
        waited        = 1'b0;
        for (int k = 0; k < 3000 && !seen; k++) begin
            @(negedge det_clk);
            waited |= dut.state == STATE_BIAS_WAIT;
            seen    = locked;
        end
        check(seen && !waited, "retry timer relocks without the bias wait");

        // offset beyond the trim range
        offset_mv = 80.0 * lsb_mv;
        restart();
        wait_cycles(BIAS_WAIT + 200);
        check(az_fail && trim == 0, "offset below the range sets az_fail");
        offset_mv = -80.0 * lsb_mv;
        restart();
        wait_cycles(BIAS_WAIT + 200);
        check(az_fail && trim == 127, "offset above the range sets az_fail");
        offset_mv = 0.0;

        // register access, after the cfg_clk reset has released
        restart();
        repeat (4) @(posedge cfg_clk);
        read_register(4'd1, value);
        check(value == 16'd6, "lock window resets to 6");
        write_register(4'd1, 16'd5);
        read_register(4'd1, value);
        check(value == 16'd5, "lock window reads back 5");
        write_register(4'd1, 16'd6);
        read_register(4'd9, value);
        check(value == 16'd256, "refresh interval resets to 256");
        read_register(4'd15, value);
        check(value == 16'd320, "bias wait resets to 320");
        read_register(4'd12, value);
        check(value == 16'd11, "sequencer reads the bias wait state");
        write_register(4'd15, 16'hffff);
        read_register(4'd15, value);
        check(value == 16'd1023, "bias wait keeps ten bits");

        // shorter bias waits, written under the hold bit
        write_register(4'd13, 16'd1);
        write_register(4'd15, 16'd5);
        write_register(4'd13, 16'd0);
        measure_wait(cycles, held);
        check(cycles == 5 && held, "bias wait of 5 lasts 5 cycles");
        write_register(4'd13, 16'd1);
        write_register(4'd15, 16'd0);
        write_register(4'd13, 16'd0);
        measure_wait(cycles, held);
        check(cycles == 1, "bias wait of 0 lasts one cycle");
        write_register(4'd13, 16'd1);
        write_register(4'd15, 16'd320);
        write_register(4'd13, 16'd0);
        period_ps = 200.0;
        wait_lock(4000, seen);
        wait_cycles(4);
        read_register(4'd0, value);
        check(value[0] == 1'b1 && value[5:4] == band && value[14:8] == trim, "status reads lock, band and trim");
        read_register(4'd11, value);
        check(value >= 16'd32, "stored heartbeat interval of 32 counts or more");

        // stopped clock returning at twice the rate
        period_ps = 400.0;
        restart();
        wait_lock(6000, seen);
        det_running = 1'b0;
        #6000;
        check(!locked && !pump_enable && vctrl_reset, "stopped clock clears lock and resets vctrl");
        period_ps   = 200.0;
        det_running = 1'b1;
        measure_wait(cycles, held);
        check(cycles == BIAS_WAIT && held, "returning clock waits again for the bias reference");
        wait_lock(6000, seen);
        check(seen && band == 0, "relock in band 0 at twice the rate");

        // gapless rate change
        period_ps = 400.0;
        restart();
        wait_lock(6000, seen);
        period_ps = 200.0;
        for (int k = 0; k < 400; k++) begin
            @(posedge det_clk);
            if (!locked) break;
        end
        check(!locked, "gapless rate change clears lock");
        wait_lock(6000, seen);
        check(seen && band == 0, "relock after a gapless rate change");

        // small rate change inside the tolerance
        period_ps = 230.0;
        restart();
        wait_lock(6000, seen);
        period_ps = 240.0;
        wait_cycles(2000);
        check(locked, "a 4 % rate change keeps lock");

        // gapless halving of the rate
        period_ps = 200.0;
        restart();
        wait_lock(6000, seen);
        period_ps = 400.0;
        for (int k = 0; k < 400; k++) begin
            @(posedge det_clk);
            if (!locked) break;
        end
        check(!locked, "gapless halving of the rate clears lock");
        wait_lock(6000, seen);
        check(seen && band == 2, "relock in band 2 after halving the rate");

        // gapless rate change during the band search
        period_ps = 400.0;
        restart();
        wait (pump_enable && !autozero);
        wait_cycles(20);
        period_ps = 200.0;
        seen = 1'b0;
        for (int k = 0; k < 192 && !seen; k++) begin
            @(posedge det_clk);
            seen = autozero;
        end
        check(seen, "rate change during the band search restarts auto-zero");
        wait_lock(6000, seen);
        check(seen && band == 0, "relock in band 0 after a change during the search");

        // hold bit
        write_register(4'd13, 16'd1);
        wait_cycles(4);
        check(!locked && !pump_enable && vctrl_reset, "hold bit clears lock and resets vctrl");
        wait_cycles(400);
        check(!locked && autozero, "hold bit keeps the sequencer in reset");
        write_register(4'd13, 16'd0);
        measure_wait(cycles, held);
        check(cycles == BIAS_WAIT, "release of the hold bit waits again for the bias reference");
        wait_lock(6000, seen);
        check(seen, "lock after the hold bit is cleared");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
