// Sequential search for the PMOS on-time code. Each PHASE rise moves CODE one
// step up when the last pulse ended early (EARLY high) and one step down
// otherwise, saturating at 0 and 15. A PHASE fall that finds READY low starts
// no pulse and leaves EARLY stale, so the rise after it holds CODE. Reset puts
// CODE at mid-scale, and the first PHASE rise that finds READY high is skipped.

`timescale 1ns / 1ps

module zcs_search (
    input  logic       PHASE,
    input  logic       RST_N,
    input  logic       READY,
    input  logic       EARLY,
    output logic [3:0] CODE
);

    localparam logic [3:0] CODE_RESET = 4'd8;

    logic fired;
    logic armed;

    // pulse ran on the last fall
    // pulse_control starts a pulse on the same condition. Only a READY edge
    // within a gate delay of the fall can be read differently by the two.
    always_ff @(negedge PHASE or negedge RST_N) begin
        if (!RST_N) fired <= 1'b0;
        else        fired <= READY;
    end

    // code step
    always_ff @(posedge PHASE or negedge RST_N) begin
        if (!RST_N) begin
            CODE  <= CODE_RESET;
            armed <= 1'b0;
        end else if (!armed) begin
            armed <= READY;
        end else if (fired) begin
            if (EARLY) begin
                if (CODE != 4'd15) CODE <= CODE + 4'd1;
            end else begin
                if (CODE != 4'd0) CODE <= CODE - 4'd1;
            end
        end
    end

endmodule
