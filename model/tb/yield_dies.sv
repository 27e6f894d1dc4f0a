// Model dies of the yield bench, pulsed at the tester's conditions or at the corner

`timescale 1ns / 1ps

module yield_dies;

    parameter int DIES = 10000;
    parameter int SEED = 1;
    parameter int TESTER_TRIM = 3;

`include "sigmas.svh"

    // Only the model whose widths are printed is READY, so the other spends no time on its pulses.
    logic       phase = 1'b1;
    logic       tester_ready = 1'b0;
    logic       corner_ready = 1'b0;
    logic [3:0] code = 4'd0;
    logic [3:0] trim = 4'd0;
    logic       tester_on;
    logic       corner_on;
    real        tester_width;
    real        corner_width;

    zcs_timer_model #(
`include "tester_fit.svh"
    ) tester (
        .PHASE(phase),
        .READY(tester_ready),
        .CODE(code),
        .TRIM(trim),
        .PMOS_ON(tester_on),
        .WIDTH(tester_width)
    );

    zcs_timer_model #(
`include "corner_fit.svh"
    ) corner (
        .PHASE(phase),
        .READY(corner_ready),
        .CODE(code),
        .TRIM(trim),
        .PMOS_ON(corner_on),
        .WIDTH(corner_width)
    );

    // Nominal values of both models
    real tester_units [15];
    real tester_inputs [15];
    real tester_outputs [15];
    real tester_n0;
    real tester_hp;
    real corner_units [15];
    real corner_inputs [15];
    real corner_outputs [15];
    real corner_n0;
    real corner_hp;

    initial begin
        for (int index = 0; index < 15; index++) begin
            tester_units[index] = tester.unit_currents[index];
            tester_inputs[index] = tester.trim_inputs[index];
            tester_outputs[index] = tester.trim_outputs[index];
            corner_units[index] = corner.unit_currents[index];
            corner_inputs[index] = corner.trim_inputs[index];
            corner_outputs[index] = corner.trim_outputs[index];
        end
        tester_n0 = tester.n0_current;
        tester_hp = tester.hp_current;
        corner_n0 = corner.n0_current;
        corner_hp = corner.hp_current;
    end

    // One die's draws
    int seed = SEED;
    real unit_factors [15];
    real input_factors [15];
    real output_factors [15];
    real n0_factor;
    real hp_factor;
    real offset;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // The reference ratio I_X/I_H and the DAC's own gain scale every DAC current of the die.
    task automatic draw();
        real dac_factor = (1.0 + SIGMA_SCALE * normal()) * (1.0 + SIGMA_DAC_GAIN * normal());
        for (int index = 0; index < 15; index++)
            unit_factors[index] = dac_factor * (1.0 + SIGMA_UNIT * normal());
        n0_factor = dac_factor * (1.0 + SIGMA_N0 * normal());
        for (int index = 0; index < 15; index++)
            input_factors[index] = 1.0 + SIGMA_TRIM_INPUT * normal();
        for (int index = 0; index < 15; index++)
            output_factors[index] = 1.0 + SIGMA_TRIM_OUTPUT * normal();
        hp_factor = 1.0 + SIGMA_RAMP_GAIN * normal();
        offset = SIGMA_OFFSET * normal();
    endtask

    task automatic apply();
        for (int index = 0; index < 15; index++) begin
            tester.unit_currents[index] = tester_units[index] * unit_factors[index];
            tester.trim_inputs[index] = tester_inputs[index] * input_factors[index];
            tester.trim_outputs[index] = tester_outputs[index] * output_factors[index];
            corner.unit_currents[index] = corner_units[index] * unit_factors[index];
            corner.trim_inputs[index] = corner_inputs[index] * input_factors[index];
            corner.trim_outputs[index] = corner_outputs[index] * output_factors[index];
        end
        tester.n0_current = tester_n0 * n0_factor;
        tester.hp_current = tester_hp * hp_factor;
        tester.offset_voltage = offset;
        corner.n0_current = corner_n0 * n0_factor;
        corner.hp_current = corner_hp * hp_factor;
        corner.offset_voltage = offset;
    endtask

    // Pulses
    int unsigned pulses = 0;
    int unsigned tester_pulses = 0;
    int unsigned corner_pulses = 0;

    always @(posedge tester_on) tester_pulses++;
    always @(posedge corner_on) corner_pulses++;

    task automatic pulse(input int value);
        code = 4'(value);
        #1000 phase = 1'b0;
        pulses++;
        #5000 phase = 1'b1;
    endtask

    string trims_file;
    int trims = 0;
    int picked;
    string line;

    initial begin
        // Without +trims the dies run at the tester's TRIM, codes 0 and 15. With +trims=FILE they
        // run at the corner at every code with the TRIM from the file, one line a die, and -1
        // skips a rejected die. Both models get the same draws either way.
        #1;
        if ($value$plusargs("trims=%s", trims_file)) begin
            trims = $fopen(trims_file, "r");
            if (trims == 0) $fatal(1, "cannot open %s", trims_file);
            corner_ready = 1'b1;
        end else begin
            tester_ready = 1'b1;
        end

        for (int die = 0; die < DIES; die++) begin
            picked = TESTER_TRIM;
            draw();
            apply();
            if (trims != 0 && $fscanf(trims, "%d", picked) != 1) $fatal(1, "no TRIM for die %0d", die);
            if (picked >= 0) begin
                trim = 4'(picked);
                if (trims == 0) begin
                    pulse(0);
                    line = $sformatf("tester %0d %.4f", die, tester_width * 1e9);
                    pulse(15);
                    $display("%s %.4f", line, tester_width * 1e9);
                end else begin
                    line = $sformatf("corner %0d", die);
                    for (int value = 0; value < 16; value++) begin
                        pulse(value);
                        line = {line, $sformatf(" %.4f", corner_width * 1e9)};
                    end
                    $display("%s", line);
                end
            end
        end

        #10;
        if (tester_pulses + corner_pulses != pulses)
            $fatal(1, "%0d pulses started of %0d", tester_pulses + corner_pulses, pulses);
        $display("dies_done = %0d", DIES);
        $finish;
    end

endmodule
