// Reset test of zcs_search, released at points across the PHASE cycle

`timescale 1ns / 1ps

module search_reset;

    localparam realtime PERIOD = 40000.0;
    localparam realtime HIGH = 15000.0;

    logic PHASE = 1'b0;
    logic RST_N = 1'b1;
    logic READY = 1'b0;
    logic EARLY = 1'bx;
    wire [3:0] CODE;

    zcs_search search (.PHASE, .RST_N, .READY, .EARLY, .CODE);

    int unknowns = 0;
    int samples = 0;
    bit watching = 1'b0;

    function automatic int unknown_bits(input logic [3:0] value);
        int count = 0;
        for (int index = 0; index < 4; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(input string where);
        samples++;
        if (unknown_bits(CODE) != 0) begin
            unknowns += unknown_bits(CODE);
            $display("UNKNOWN CODE %b %s at %0t", CODE, where, $realtime);
        end
    endtask

    // every change of CODE once the first reset has started
    always @(CODE) if (watching && unknown_bits(CODE) != 0) begin
        unknowns += unknown_bits(CODE);
        $display("UNKNOWN CODE %b at %0t", CODE, $realtime);
    end

    // PHASE at 25 kHz, rising at every multiple of PERIOD from the first one
    initial begin
        #(PERIOD);
        forever begin
            PHASE = 1'b1;
            #(HIGH);
            PHASE = 1'b0;
            #(PERIOD - HIGH);
        end
    end

    // The zcs_latch output is unknown until a pulse has run, and then alternates.
    always @(negedge PHASE) if (READY === 1'b1) #1000 EARLY = (EARLY === 1'b1) ? 1'b0 : 1'b1;

    // Release RST_N at offset from a PHASE rise two cycles ahead, with READY high from the
    // start or rising two cycles later. RST_N falls 20 us before the release.
    task automatic release_at(input realtime offset, input bit ready_first, input string where);
        realtime target = ($rtoi($realtime / PERIOD) + 2) * PERIOD + offset;
        #(target - 20000.0 - $realtime);
        RST_N = 1'b0;
        READY = ready_first;
        EARLY = 1'bx;
        #1 sample({where, ", in reset"});
        #(target - $realtime);
        RST_N = 1'b1;
        #0.001 sample({where, ", 1 ps after release"});
        #1 sample({where, ", 1 ns after release"});
        if (!ready_first) begin
            #(2 * PERIOD);
            READY = 1'b1;
        end
        repeat (8) begin
            @(PHASE);
            #1000 sample({where, ", 1 us after a PHASE edge"});
        end
    endtask

    initial begin
        #10 RST_N = 1'b0;
        watching = 1'b1;
        #10 RST_N = 1'b1;

        for (int ready_first = 0; ready_first < 2; ready_first++) begin
            release_at(0.5 * HIGH, ready_first, "PHASE high");
            release_at(HIGH + 0.5 * (PERIOD - HIGH), ready_first, "PHASE low");
            release_at(0.0, ready_first, "on the rise");
            release_at(-1.0, ready_first, "1 ns before the rise");
            release_at(1.0, ready_first, "1 ns after the rise");
            release_at(-0.001, ready_first, "1 ps before the rise");
            release_at(0.001, ready_first, "1 ps after the rise");
            release_at(HIGH, ready_first, "on the fall");
            release_at(HIGH - 1.0, ready_first, "1 ns before the fall");
            release_at(HIGH + 1.0, ready_first, "1 ns after the fall");
            release_at(HIGH + 0.001, ready_first, "1 ps after the fall");
        end

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
