// ----------------------------------------------------------------------------
// dll_control_unreset.sv    stand-in with three unknown output bits
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// band has no reset and az_fail is left undriven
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
    output tri          az_fail,
    input  logic        cfg_write,
    input  logic [3:0]  cfg_address,
    input  logic [15:0] cfg_write_data,
    output logic [15:0] cfg_read_data
);

    always_ff @(posedge det_clk)
        band <= band;

    always_ff @(posedge det_clk or negedge rst_n)
        if (!rst_n) {autozero, trim, coarse, pump_enable, vctrl_reset, locked, no_lock} <= '0;
        else        {autozero, trim, coarse, pump_enable, vctrl_reset, locked, no_lock} <=
                    {vctrl_high, 7'd64, vctrl_low, 4'd0};

    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n)         cfg_read_data <= '0;
        else if (cfg_write) cfg_read_data <= {cfg_address, cfg_write_data[11:0]};

endmodule
