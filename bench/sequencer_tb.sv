`timescale 1ns / 1ps

// Self-checking testbench of the wake-up sequencer against a cycle-level model

module sequencer_tb;

    localparam int SyncStages = 2;
    localparam int CountedClocks = 12;
    localparam int ReadyEdge = SyncStages + CountedClocks;

    localparam real HalfPeriod = 50.0;
    localparam real QuarterPeriod = 25.0;
    localparam real Settle = 5.0;
    localparam int RandomEpisodes = 400;
    localparam int ReportedMismatches = 20;

    logic clk;
    logic rst_n;
    logic ready;

    int seed = 1;
    int edges = 0;
    int checks = 0;
    int failures = 0;
    int resets = 0;
    int resets_at[ReadyEdge + 2];

    slodrop_sequencer dut (
        .clk  (clk),
        .rst_n(rst_n),
        .ready(ready)
    );

    // model
    function automatic logic expected_ready();
        return rst_n && edges >= ReadyEdge;
    endfunction

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    task automatic check(input string where);
        checks++;
        if (ready !== expected_ready()) begin
            failures++;
            if (failures <= ReportedMismatches)
                $display("mismatch at %0t ps %s: ready %b, model %b, %0d edges since release",
                         $time, where, ready, expected_ready(), edges);
        end
    endtask

    // Every reset change is made mid-way through a clock phase. Releasing rst_n
    // exactly on a rising edge would be a race between the testbench and the
    // flops in zero-delay RTL simulation, not a property of the design.
    task automatic set_reset(input logic level);
        if (!level) begin
            resets++;
            resets_at[edges > ReadyEdge ? ReadyEdge + 1 : edges]++;
        end
        rst_n = level;
        edges = 0;
        #(Settle);
        check(level ? "after release" : "after reset");
    endtask

    // One clock from the middle of a low phase to the middle of the next one.
    // A pause stretches a phase, and a reset may be asserted mid-way through
    // the high phase.
    task automatic clock(input int low_pause, input int high_pause, input bit reset_when_high);
        #(QuarterPeriod + low_pause);
        check("before the rising edge");

        clk = 1'b1;
        if (rst_n) edges++;
        #(QuarterPeriod);
        if (reset_when_high) set_reset(1'b0);
        #(QuarterPeriod + high_pause);
        check("before the falling edge");

        clk = 1'b0;
        #(QuarterPeriod);
    endtask

    task automatic random_clock(input bit reset_when_high);
        int low_pause;
        int high_pause;
        low_pause = pick(0, 3) == 0 ? pick(1, 400) : 0;
        high_pause = pick(0, 7) == 0 ? pick(1, 400) : 0;
        clock(low_pause, high_pause, reset_when_high);
    endtask

    // One reset, held for some clocks (or a pulse between two edges), then
    // released and run. The next episode's reset lands after run_clocks edges.
    task automatic episode(input int hold_clocks, input int run_clocks, input bit reset_when_high);
        if (reset_when_high) random_clock(1'b1);
        else set_reset(1'b0);

        if (hold_clocks == 0) #(pick(1, 10));
        repeat (hold_clocks) random_clock(1'b0);
        set_reset(1'b1);

        repeat (run_clocks) random_clock(1'b0);
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        foreach (resets_at[value]) resets_at[value] = 0;

        // power-up reset with the clock stopped
        clk = 1'b0;
        rst_n = 1'b0;
        #(QuarterPeriod);
        check("in the power-up reset");
        repeat (3) clock(0, 0, 1'b0);

        // every count value, asserted in either phase
        for (int run = 0; run <= ReadyEdge + 3; run++) begin
            episode(pick(0, 3), run, 1'b0);
            episode(pick(0, 3), run, 1'b1);
        end

        repeat (RandomEpisodes) episode(pick(0, 6), pick(0, 2 * ReadyEdge), pick(0, 1));

        // ready must hold through a long run
        episode(1, 200, 1'b0);
        set_reset(1'b0);

        foreach (resets_at[value]) begin
            if (resets_at[value] == 0) begin
                failures++;
                $display("no reset was asserted after %0d edges", value);
            end
        end

        $display("resets = %0d", resets);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
