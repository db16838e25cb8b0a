`timescale 1ns/1ps

// co-simulation wrapper: the stimulus register is preloaded as its reset releases,
// which stands in for the 1024-cycle serial load that the logic bench covers
module d3t_wrapper (
    input  logic clk,
    input  logic rst_n,
    input  logic shift_en,
    input  logic sdi,
    input  logic test_en,
    input  logic tap3,
    input  logic tap2,
    input  logic tap1,
    input  logic tap0,
    output logic test,
    output logic da,
    output logic db,
    output logic sdo
);
    logic pattern [0:1023];

    stimulus dut (
        .clk(clk),
        .rst_n(rst_n),
        .shift_en(shift_en),
        .sdi(sdi),
        .test_en(test_en),
        .tap({tap3, tap2, tap1, tap0}),
        .test(test),
        .da(da),
        .db(db),
        .sdo(sdo)
    );

    initial
        $readmemb(`STIMULUS_FILE, pattern);

    // Load as the reset releases, not at time zero: until the clock-gate latch
    // first opens, the gated clock is unknown, and an edge from 0 to x rotates the register.
    always @(posedge rst_n)
        for (int index = 0; index < 1024; index++)
            dut.r[index] = pattern[index];
endmodule
