// Wake-up sequencer
`timescale 1ns/1ps

module wake_seq (
    input  logic clk,
    input  logic pd,
    input  logic bias_good,
    output logic rls,
    output logic ready
);

    localparam int unsigned COUNT = 32;

    logic       run_latched;
    logic       clk_run;
    logic       clear;
    logic [1:0] sync;
    logic       reset;
    logic       enable;
    logic       enable_latched;
    logic       gated_clk;
    logic [$clog2(COUNT)-1:0] count;

    // Stop the clock in power-down
    // The run enable is latched while clk is low, so a release of PD in the
    // high phase adds no edge, and the clock tree is quiet in power-down.
    always_latch
        if (!clk)
            run_latched = ~pd;

    assign clk_run = clk & run_latched;

    // Synchronise the release of power-down and bias-good
    assign clear = pd | ~bias_good;

    always_ff @(posedge clk_run or posedge clear)
        if (clear)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign reset = ~sync[1];

    // Gate the clock while counting
    // The enable is latched while clk is low, so gated_clk cannot glitch and
    // the counter sees no edge in power-down, in reset or once ready.
    assign enable = sync[1] & ~ready;

    always_latch
        if (!clk_run)
            enable_latched = enable;

    assign gated_clk = clk_run & enable_latched;

    // Count the settling cycles
    always_ff @(posedge gated_clk or posedge reset)
        if (reset) begin
            count <= '0;
            ready <= 1'b0;
        end else begin
            count <= count + 1'b1;
            if (count == COUNT - 1)
                ready <= 1'b1;
        end

    // Release together with ready
    assign rls = ready;

endmodule
