// Wake-up sequencer for the Slodrop detector, running on the core rail.
// Two flops synchronise the release of rst_n to clk and then enable a 4-bit
// counter, which counts 12 clocks and sets ready. Ready holds until the next
// reset, and an active rst_n clears every flop asynchronously.

module slodrop_sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic ready
);

    localparam logic [3:0] LastCount = 4'd11;

    logic [1:0] sync;
    logic [3:0] count;

    // Every flop takes rst_n directly and the synchroniser only enables the
    // count. Driving the counter's reset from the synchroniser releases it
    // one clock-to-Q after an edge, inside the flop's removal window, and at
    // ss and cold the count then started one clock early.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync  <= 2'b00;
            count <= 4'd0;
            ready <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            // A power-up count above LastCount sets ready on the next clock,
            // so no state can skip past the end of the count.
            if (sync[1] && !ready) begin
                count <= count + 4'd1;
                ready <= (count >= LastCount);
            end
        end
    end

endmodule
