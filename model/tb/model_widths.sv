// Pulse widths of the timer model at CODE 0 to 15, with the parameters that the model bench
// fitted from this run's block runs (fit.svh in the run folder).

`timescale 1ns / 1ps

module model_widths;

    parameter int TRIM = 7;

    logic       phase = 1'b1;
    logic       ready = 1'b1;
    logic [3:0] code = 4'd0;
    logic       pmos_on;
    real        width;

    zcs_timer_model #(
`include "fit.svh"
    ) dut (
        .PHASE(phase),
        .READY(ready),
        .CODE(code),
        .TRIM(4'(TRIM)),
        .PMOS_ON(pmos_on),
        .WIDTH(width)
    );

    initial begin
        for (int value = 0; value < 16; value++) begin
            code = 4'(value);
            #1000 phase = 1'b0;
            #5000 phase = 1'b1;
            $display("model_width_ns_%02d = %.3f", value, width * 1e9);
        end
        $finish;
    end

endmodule
