// Sequential search for the PMOS on-time code. Each PHASE rise moves CODE one
// step up when the last pulse ended early (EARLY high) and one step down
// otherwise, saturating at 0 and 15. Reset puts CODE at mid-scale, and the
// first PHASE rise after reset is skipped because no pulse has run at that code.

`timescale 1ns / 1ps

module zcs_search (
    input  logic       PHASE,
    input  logic       RST_N,
    input  logic       EARLY,
    output logic [3:0] CODE
);

    localparam logic [3:0] CODE_RESET = 4'd8;

    logic armed;

    always_ff @(posedge PHASE or negedge RST_N) begin
        if (!RST_N) begin
            CODE  <= CODE_RESET;
            armed <= 1'b0;
        end else if (!armed) begin
            armed <= 1'b1;
        end else if (EARLY) begin
            if (CODE != 4'd15) CODE <= CODE + 4'd1;
        end else begin
            if (CODE != 4'd0) CODE <= CODE - 4'd1;
        end
    end

endmodule
