`timescale 1ns / 1ps

// Reset test of the wake-up sequencer from unknown flops

module sequencer_reset_case #(
    parameter int ClockMode = 0
);

    localparam int StoppedLow = 0;
    localparam int StoppedHigh = 1;
    localparam int Running = 2;
    localparam int Unknown = 3;

    localparam real HalfPeriod = 50.0;
    localparam real QuarterPeriod = 25.0;
    localparam int ResetClocks = 4;
    localparam int RunClocks = 20;

    logic clk;
    logic rst_n;
    logic ready;
    logic running = 1'b0;

    int checks = 0;
    int unknowns = 0;
    bit finished = 1'b0;

    slodrop_sequencer dut (
        .clk  (clk),
        .rst_n(rst_n),
        .ready(ready)
    );

    task automatic check_reset(input string where);
        checks++;
        if (ready !== 1'b0) begin
            unknowns++;
            $display("clock mode %0d, %s: ready %b in reset at %0t ps", ClockMode, where, ready, $time);
        end
    endtask

    task automatic check_known(input string where);
        checks++;
        if ($isunknown(ready)) begin
            unknowns++;
            $display("clock mode %0d, %s: ready %b after release at %0t ps", ClockMode, where, ready, $time);
        end
    endtask

    always begin
        wait (running);
        #(HalfPeriod) clk = 1'b1;
        #(HalfPeriod) clk = 1'b0;
    end

    initial begin
        #(QuarterPeriod);
        if (!$isunknown(ready)) begin
            unknowns++;
            $display("clock mode %0d: ready %b before any input, so the start is not unknown", ClockMode, ready);
        end

        // clock held in its mode, then rst_n asserted
        case (ClockMode)
            StoppedLow: clk = 1'b0;
            StoppedHigh: clk = 1'b1;
            Running: begin
                clk = 1'b0;
                running = 1'b1;
            end
            default: clk = 1'bx;
        endcase
        #(QuarterPeriod + 10.0);
        rst_n = 1'b0;

        #(QuarterPeriod / 5);
        check_reset("just after assertion");
        repeat (ResetClocks) begin
            #(2 * HalfPeriod);
            check_reset("while asserted");
        end

        // the clock starts, still in reset, then rst_n is released mid-phase
        if (!running) begin
            clk = 1'b0;
            running = 1'b1;
        end
        repeat (ResetClocks) begin
            #(2 * HalfPeriod);
            check_reset("with the clock running");
        end
        #(QuarterPeriod);
        rst_n = 1'b1;

        repeat (RunClocks) begin
            #(2 * HalfPeriod);
            check_known("while counting");
        end
        finished = 1'b1;
    end

endmodule

module sequencer_reset_tb;

    sequencer_reset_case #(.ClockMode(0)) stopped_low ();
    sequencer_reset_case #(.ClockMode(1)) stopped_high ();
    sequencer_reset_case #(.ClockMode(2)) running ();
    sequencer_reset_case #(.ClockMode(3)) unknown ();

    initial begin
        wait (stopped_low.finished && stopped_high.finished && running.finished && unknown.finished);
        $display("checks = %0d", stopped_low.checks + stopped_high.checks + running.checks + unknown.checks);
        $display("reset_unknowns = %0d",
                 stopped_low.unknowns + stopped_high.unknowns + running.unknowns + unknown.unknowns);
        $finish;
    end

endmodule
