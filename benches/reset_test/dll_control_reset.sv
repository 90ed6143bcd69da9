// ----------------------------------------------------------------------------
// dll_control_reset.sv    unknown outputs of dll_control after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dll_control_reset;

    logic        det_clk = 1'b0;
    logic        cfg_clk = 1'b0;
    logic        rst_n   = 1'b1;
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

    logic [31:0] outputs;
    logic [31:0] unknown_bits = '0;
    bit          checking = 1'b0;
    int          seed = 11;

    dll_control dut (.*);

    assign outputs = {cfg_read_data, az_fail, no_lock, locked, vctrl_reset, pump_enable, coarse,
                      trim, autozero, band};

    // ------------------------------------------------------------------------
    // Clocks and inputs
    // ------------------------------------------------------------------------
    always #1.6 det_clk = ~det_clk;
    always #2.5 cfg_clk = ~cfg_clk;

    always @(posedge det_clk) begin
        decision   <= #0.5 $random(seed);
        vctrl_high <= #0.5 $random(seed);
        vctrl_low  <= #0.5 $random(seed);
    end

    always @(negedge cfg_clk) cfg_address <= cfg_address + 4'd1;

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------
    task automatic sample();
        for (int k = 0; k < 32; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_bits[k] = 1'b1;
    endtask

    always @(det_clk or cfg_clk) if (checking) #0.4 sample();

    // Run unreset from power-up so every flop starts unknown, then assert the
    // reset with both clocks running and watch through and after its release.
    // The watch lasts 2000 ns beyond the 320-cycle bias wait of 1024 ns.
    initial begin
        int count;
        #100;
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        sample();
        #60;
        rst_n = 1'b1;
        #3024;
        checking = 1'b0;

        count = 0;
        for (int k = 0; k < 32; k++) count += unknown_bits[k];
        if (count != 0) $display("unknown output bits %b", unknown_bits);
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
