`timescale 1ns/1ps

module stimulus (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       shift_en,
    input  logic       sdi,
    input  logic       test_en,
    input  logic [3:0] tap,
    output logic       test,
    output logic       da,
    output logic       db,
    output logic       sdo
);

    logic [1023:0] r;
    logic          shift_q;
    logic          test_q;
    logic          sdi_q;
    logic [3:0]    tap_q;
    logic          register_clk;
    logic [15:0]   recent;

    // mode control
    // Every mode bit is registered, so a mode change acts one edge after it is
    // sampled and sdi is delayed with it to stay aligned with shift_q.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift_q <= 1'b0;
            test_q  <= 1'b0;
            sdi_q   <= 1'b0;
            tap_q   <= 4'd0;
        end else begin
            shift_q <= shift_en;
            test_q  <= test_en & ~shift_en;
            sdi_q   <= sdi;
            tap_q   <= tap;
        end
    end

    // the register is clocked only while a mode is active
    clock_gate gate (
        .clk    (clk),
        .enable (shift_q | test_q),
        .gclk   (register_clk)
    );

    // circular register, no reset
    always_ff @(posedge register_clk) begin
        if (shift_q)
            r <= {sdi_q, r[1023:1]};
        else
            r <= {r[0], r[1023:1]};
    end

    // recent[k] is da delayed by k cycles
    assign recent[0] = r[0];
    for (genvar k = 1; k < 16; k++) begin : delay_taps
        assign recent[k] = r[1024 - k];
    end

    assign test = test_q;
    assign da   = test_q & r[0];
    assign db   = test_q & recent[tap_q];
    assign sdo  = shift_q & r[0];

endmodule

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gclk = clk & enable_latched;

endmodule
