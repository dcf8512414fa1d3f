// Sequencer with the modulator model
`timescale 1ns/1ps

module wake_model_tb;

    localparam real PERIOD = 325.52;
    localparam int SYNC_CYCLES = 2;
    localparam int COUNT_CYCLES = 32;
    localparam int WAKE_CYCLES = SYNC_CYCLES + COUNT_CYCLES;
    localparam int WINDOW = 256;
    localparam real INPUT_FS = 0.5;
    localparam real MEAN_LIMIT_PCT = 2.0;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic bias_good = 1'b0;
    logic rls, ready, bs;
    int failures = 0;
    int edges;
    int ones;
    real mean;

    wake_seq sequencer (.clk, .pd, .bias_good, .rls, .ready);
    orpine_model #(.ATTACHED(1)) modulator (.clk, .rls, .bs);

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f %s", $realtime, message);
    endtask

    // READY and the release must agree at every edge
    always @(negedge clk)
        if (rls !== ready)
            fail($sformatf("release %b and READY %b differ", rls, ready));

    initial begin
        // release power-down in the high phase, bias good a little later
        repeat (4) @(posedge clk);
        #(PERIOD / 4) pd = 1'b0;
        #(3 * PERIOD) bias_good = 1'b1;

        // count rising edges to READY
        edges = 0;
        while (ready !== 1'b1) begin
            @(posedge clk);
            #1;
            edges++;
            if (edges > 4 * WAKE_CYCLES) begin
                fail("no READY");
                break;
            end
        end
        $display("WAKE %0d", edges);
        if (edges != WAKE_CYCLES)
            fail($sformatf("READY after %0d rising edges, not %0d", edges, WAKE_CYCLES));

        // take the bitstream mean over the window after READY
        ones = 0;
        for (int n = 0; n < WINDOW; n++) begin
            @(negedge clk);
            if (bs !== 1'b0 && bs !== 1'b1)
                fail($sformatf("BS is %b in cycle %0d after READY", bs, n));
            ones += (bs === 1'b1);
        end
        mean = 2.0 * ones / WINDOW - 1.0;
        $display("MEAN %0.5f", mean);
        if (100.0 * (mean - INPUT_FS) > MEAN_LIMIT_PCT || 100.0 * (INPUT_FS - mean) > MEAN_LIMIT_PCT)
            fail($sformatf("bitstream mean %0.4f, more than %0.1f %% FS from %0.2f", mean,
                           MEAN_LIMIT_PCT, INPUT_FS));
        $display("SUMMARY failures=%0d", failures);
        $finish(0);
    end

endmodule
