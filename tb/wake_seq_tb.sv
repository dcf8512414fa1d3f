// Wake-up sequencer bench
`timescale 1ns/1ps

module wake_seq_tb;

    localparam real PERIOD = 325.52;
    localparam int SYNC_CYCLES = 2;
    localparam int COUNT_CYCLES = 32;
    localparam int WAKE_CYCLES = SYNC_CYCLES + COUNT_CYCLES;
    localparam int WAKE_LIMIT = 4 * WAKE_CYCLES;
    localparam int PRINT_LIMIT = 50;

    // Keep stimulus 2 ns away from a rising edge and clear of the samples.
    // A release inside the synchroniser's window may take either of two
    // cycles in silicon and is a race in zero-delay RTL, so no cycle model
    // can predict it.
    localparam real EDGE_GUARD = 2.0;
    localparam real SAMPLE_GUARD = 0.1;

    logic clk = 1'b0;
    logic pd;
    logic bias_good;
    wire rls;
    wire ready;

    wake_seq dut (
        .clk(clk),
        .pd(pd),
        .bias_good(bias_good),
        .rls(rls),
        .ready(ready)
    );

    // Keep the bench state
    string case_name = "start";
    int seed = 20261223;
    int start_seed;
    int failures = 0;
    int unknown_outputs = 0;
    int samples = 0;
    int cases = 0;
    int wakes = 0;
    bit armed = 1'b0;
    int armed_edges = 0;

    // Run the clock from the first half period
    initial forever #(PERIOD / 2.0) clk = ~clk;

    // Report one failure
    task automatic fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %0.3f %s %s", $realtime, case_name, message);
    endtask

    // Model the sequencer cycle by cycle
    logic [1:0] model_sync;
    int model_count;
    logic model_ready;
    bit model_gate;
    wire clear_in = pd | ~bias_good;

    task automatic model_clear();
        model_sync = 2'b00;
        model_count = 0;
        model_ready = 1'b0;
    endtask

    always @(clear_in)
        if (clear_in === 1'b1) begin
            model_clear();
            armed = 1'b1;
        end

    always @(posedge clk) begin
        model_gate = 1'b0;
        if (clear_in === 1'b1)
            model_clear();
        else begin
            if (model_sync[1] && !model_ready) begin
                model_gate = 1'b1;
                model_count++;
                if (model_count == COUNT_CYCLES)
                    model_ready = 1'b1;
            end
            model_sync = {model_sync[0], 1'b1};
        end
        if (armed)
            armed_edges++;
    end

    // Count gated clock edges
    int gated_edges = 0;
    always @(posedge dut.gated_clk) gated_edges++;

    // Compare the outputs with the model
    task automatic compare(input string where);
        if (!armed)
            return;
        samples++;
        if (^{rls, ready} === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("unknown output at %s: rls=%b ready=%b", where, rls, ready));
        end else if (ready !== model_ready || rls !== model_ready)
            fail($sformatf("at %s: rls=%b ready=%b, model %b", where, rls, ready, model_ready));
    endtask

    // Sample at the falling edge and just before the rising edge
    initial forever begin
        @(negedge clk);
        #(SAMPLE_GUARD / 10.0);
        compare("falling edge");
    end

    initial forever begin
        @(posedge clk);
        #(PERIOD - 1.0);
        compare("late phase");

        // Check the gate passed exactly the model's edge
        // The latch may hold an unknown enable in the first cycle after the
        // first clear, so the check starts one cycle later.
        if (armed && armed_edges >= 2 && gated_edges != int'(model_gate))
            fail($sformatf("%0d gated edges in the cycle, model %0d", gated_edges, model_gate));
        gated_edges = 0;
    end

    // Catch an unknown between samples
    // Look 1 ps after each change: within one time step the clear reaches
    // the outputs through several zero-delay events.
    always @(rls, ready) begin
        #0.001;
        if (armed && ^{rls, ready} === 1'bx)
            fail($sformatf("unknown between samples: rls=%b ready=%b", rls, ready));
    end

    // Move a stimulus time out of the edge and sample windows
    function automatic real safe_time(input real time_ns);
        real t = time_ns;
        real phase;
        repeat (4) begin
            phase = t - $floor((t - PERIOD / 2.0) / PERIOD) * PERIOD - PERIOD / 2.0;
            if (phase < EDGE_GUARD)
                t += EDGE_GUARD - phase + 0.05;
            else if (phase > PERIOD - EDGE_GUARD)
                t += PERIOD - phase + EDGE_GUARD + 0.05;
            else if ($abs(phase - PERIOD / 2.0) < SAMPLE_GUARD)
                t += 2.0 * SAMPLE_GUARD;
        end
        return t;
    endfunction

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    // Wait for a phase of the cycle after the next rising edge
    task automatic at_phase(input real phase);
        @(posedge clk);
        #(phase * PERIOD);
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    function automatic real random_unit();
        return real'($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic start_case(input string name);
        case_name = name;
        cases++;
        $display("CASE %s", name);
    endtask

    // Count rising edges from a release to READY
    task automatic expect_wake(input int expected);
        int edges = 0;
        while (ready !== 1'b1) begin
            @(posedge clk);
            #(SAMPLE_GUARD / 10.0);
            edges++;
            if (edges > WAKE_LIMIT) begin
                fail($sformatf("no READY within %0d cycles", WAKE_LIMIT));
                return;
            end
        end
        wakes++;
        $display("WAKE %s %0d", case_name, edges);
        if (edges != expected)
            fail($sformatf("READY after %0d rising edges, expected %0d", edges, expected));
    endtask

    // Hold READY low for a number of cycles
    task automatic expect_idle(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #(SAMPLE_GUARD / 10.0);
            if (ready !== 1'b0 || rls !== 1'b0)
                fail($sformatf("rls=%b ready=%b while held", rls, ready));
        end
    endtask

    // Power up from unknown flops
    // Drive the inputs from a process, never from a declaration: an
    // initialiser makes no event at time zero, and the RTL's edge-triggered
    // clear would then wait for the first clock edge. The ramp start leaves
    // both inputs unknown for 5 ns while DVDD rises.
    task automatic power_up();
        string start;
        if (!$value$plusargs("start=%s", start))
            start = "ramp";
        if (start == "ramp") begin
            #5.0;
            pd = 1'b0;
            bias_good = 1'b0;
        end else if (start == "low") begin
            pd = 1'b0;
            bias_good = 1'b0;
        end else if (start == "pd") begin
            pd = 1'b1;
            bias_good = 1'b0;
        end else begin
            fail($sformatf("unknown start %s", start));
            $display("SUMMARY failures=%0d unknown_outputs=%0d samples=%0d cases=%0d wakes=%0d",
                     failures, unknown_outputs, samples, cases, wakes);
            $finish(0);
        end
        start_case({"power_up_", start});
    endtask

    // Run the directed cases
    real release_phases[6] = '{0.02, 0.25, 0.49, 0.51, 0.75, 0.98};

    task automatic directed();
        // Hold bias-good low with PD low, as with DVDD up and AVDD off
        start_case("avdd_off");
        if (pd !== 1'b0) begin
            at_phase(0.41);
            pd = 1'b0;
        end
        expect_idle(400);

        // Raise bias-good late after power-up
        start_case("bias_rise");
        at_phase(0.37);
        bias_good = 1'b1;
        expect_wake(WAKE_CYCLES);
        wait_cycles(20);

        // Release PD with bias-good already high, at several phases
        foreach (release_phases[i]) begin
            start_case($sformatf("pd_release_%0d", int'(release_phases[i] * 100.0)));
            at_phase(0.3);
            pd = 1'b1;
            wait_cycles(10);
            at_phase(release_phases[i]);
            pd = 1'b0;
            expect_wake(WAKE_CYCLES);
            wait_cycles(5);
        end

        // Release PD with bias-good low, then raise it late
        start_case("bias_late");
        at_phase(0.6);
        pd = 1'b1;
        bias_good = 1'b0;
        wait_cycles(8);
        at_phase(0.2);
        pd = 1'b0;
        expect_idle(60);
        at_phase(0.8);
        bias_good = 1'b1;
        expect_wake(WAKE_CYCLES);

        // Drop bias-good in the middle of the count
        start_case("bias_drop_count");
        at_phase(0.5 + 0.2);
        pd = 1'b1;
        wait_cycles(3);
        at_phase(0.3);
        pd = 1'b0;
        wait_cycles(SYNC_CYCLES + COUNT_CYCLES / 2);
        at_phase(0.65);
        bias_good = 1'b0;
        expect_idle(3);
        at_phase(0.15);
        bias_good = 1'b1;
        expect_wake(WAKE_CYCLES);

        // Drop bias-good one cycle before READY
        start_case("bias_drop_late");
        at_phase(0.4);
        bias_good = 1'b0;
        wait_cycles(2);
        at_phase(0.4);
        bias_good = 1'b1;
        wait_cycles(WAKE_CYCLES - 2);
        at_phase(0.9);
        bias_good = 1'b0;
        expect_idle(2);
        at_phase(0.1);
        bias_good = 1'b1;
        expect_wake(WAKE_CYCLES);

        // Drop bias-good while converting
        start_case("bias_drop_ready");
        wait_cycles(50);
        at_phase(0.45);
        bias_good = 1'b0;
        #0.01;
        if (ready !== 1'b0 || rls !== 1'b0)
            fail("READY stays up with bias-good low");
        expect_idle(5);
        at_phase(0.55);
        bias_good = 1'b1;
        expect_wake(WAKE_CYCLES);

        // Assert PD in the middle of the count
        start_case("pd_count");
        at_phase(0.2);
        pd = 1'b1;
        wait_cycles(2);
        at_phase(0.2);
        pd = 1'b0;
        wait_cycles(20);
        at_phase(0.85);
        pd = 1'b1;
        expect_idle(4);
        at_phase(0.35);
        pd = 1'b0;
        expect_wake(WAKE_CYCLES);

        // Assert PD after READY
        start_case("pd_ready");
        wait_cycles(30);
        at_phase(0.7);
        pd = 1'b1;
        #0.01;
        if (ready !== 1'b0 || rls !== 1'b0)
            fail("READY stays up with PD high");
        expect_idle(6);
        at_phase(0.6);
        pd = 1'b0;
        expect_wake(WAKE_CYCLES);

        // Pulse PD for 200 ps while converting
        start_case("pd_glitch");
        wait_cycles(10);
        at_phase(0.33);
        pd = 1'b1;
        #0.2;
        pd = 1'b0;
        #0.01;
        if (ready !== 1'b0 || rls !== 1'b0)
            fail("READY survives a PD glitch");
        expect_wake(WAKE_CYCLES);

        // Pulse bias-good low for 200 ps while counting
        start_case("bias_glitch");
        at_phase(0.1);
        pd = 1'b1;
        at_phase(0.1);
        pd = 1'b0;
        wait_cycles(12);
        at_phase(0.62);
        bias_good = 1'b0;
        #0.2;
        bias_good = 1'b1;
        expect_wake(WAKE_CYCLES);

        // Pulse PD for 500 ps across a falling edge
        start_case("pd_glitch_fall");
        wait_cycles(4);
        at_phase(0.5 - 0.0005);
        pd = 1'b1;
        #0.5;
        pd = 1'b0;
        expect_wake(WAKE_CYCLES);
    endtask

    // Pulse PD and drop bias-good at random phases
    task automatic random_pulses(input int pulses);
        int on_ready = 0;
        int on_count = 0;
        int short_pulses = 0;
        start_case("random");
        repeat (pulses) begin
            real gap;
            real width;
            real start_time;
            real end_time;
            bit on_pd;

            on_pd = random_below(2);

            // Pick the gap so that about half the pulses find READY up
            gap = (random_below(2) ? 40.0 + 20.0 * random_unit() : 45.0 * random_unit()) * PERIOD;
            case (random_below(3))
                0: width = 0.01 + 2.0 * random_unit();
                1: width = PERIOD * random_unit();
                default: width = PERIOD * (1.0 + 8.0 * random_unit());
            endcase

            start_time = safe_time($realtime + gap);
            end_time = safe_time(start_time + width);
            wait_until(start_time);
            if (ready === 1'b1)
                on_ready++;
            else if (model_sync[1] === 1'b1)
                on_count++;
            if (end_time - start_time < 1.0)
                short_pulses++;
            if (on_pd)
                pd = 1'b1;
            else
                bias_good = 1'b0;
            wait_until(end_time);
            if (on_pd)
                pd = 1'b0;
            else
                bias_good = 1'b1;
        end
        wait_cycles(2 * WAKE_CYCLES);
        if (ready !== 1'b1)
            fail("no READY after the last random pulse");
        $display("RANDOM seed=%0d pulses=%0d on_ready=%0d on_count=%0d short=%0d",
                 start_seed, pulses, on_ready, on_count, short_pulses);
    endtask

    // Run the cases
    initial begin
        int pulses;
        if (!$value$plusargs("pulses=%d", pulses))
            pulses = 300;
        void'($value$plusargs("seed=%d", seed));
        start_seed = seed;
        power_up();
        directed();
        random_pulses(pulses);
        $display("SUMMARY failures=%0d unknown_outputs=%0d samples=%0d cases=%0d wakes=%0d",
                 failures, unknown_outputs, samples, cases, wakes);
        $finish(0);
    end

endmodule
