// Real-number model of the timer: the delay equation behind the pins that the search logic sees.
// A PHASE fall that finds READY high starts a pulse whose width comes from the DAC's threshold,
// the trimmed ramp's slope and the comparator's delay at that slope. Each current and unit starts
// from a parameter and can be set for another die at run time, and WIDTH holds the length of the
// last pulse.

`timescale 1ns / 1ps

module zcs_timer_model #(
    // ramp and DAC load, from the datasheet's pulse width table
    parameter real C_R = 2.2e-12,       // 1.93 pF MIM with the ceiling tap and the node's load
    parameter real R_L = 0.89e6,

    // DAC units, one line a bit (1, 2, 4 and 8 units of 10 nA, dac cell)
    parameter real I_UNIT_0 = 10e-9,
    parameter real I_UNIT_1 = 10e-9, I_UNIT_2 = 10e-9,
    parameter real I_UNIT_3 = 10e-9, I_UNIT_4 = 10e-9, I_UNIT_5 = 10e-9, I_UNIT_6 = 10e-9,
    parameter real I_UNIT_7 = 10e-9, I_UNIT_8 = 10e-9, I_UNIT_9 = 10e-9, I_UNIT_10 = 10e-9,
    parameter real I_UNIT_11 = 10e-9, I_UNIT_12 = 10e-9, I_UNIT_13 = 10e-9, I_UNIT_14 = 10e-9,

    // N0 cell, three units (dac cell); the model bench fits its current
    parameter real I_N0 = 29.9e-9,

    // Ramp mirror (ramp cell). The hp core's I_H feeds 40 fixed input units, and 45 fixed
    // output units of 1.27 input units each charge C_R. A trim cell adds its input unit while
    // its TRIM bit is high and its output unit otherwise, in the units of its own side.
    parameter real I_H = 100e-9,
    parameter real MIRROR_GAIN = 1.27,
    parameter real INPUT_UNITS = 40.0,
    parameter real OUTPUT_UNITS = 45.0,
    parameter real TRIM_INPUT_0 = 1.0,
    parameter real TRIM_INPUT_1 = 1.0, TRIM_INPUT_2 = 1.0,
    parameter real TRIM_INPUT_3 = 1.0, TRIM_INPUT_4 = 1.0, TRIM_INPUT_5 = 1.0, TRIM_INPUT_6 = 1.0,
    parameter real TRIM_INPUT_7 = 1.0, TRIM_INPUT_8 = 1.0, TRIM_INPUT_9 = 1.0, TRIM_INPUT_10 = 1.0,
    parameter real TRIM_INPUT_11 = 1.0, TRIM_INPUT_12 = 1.0, TRIM_INPUT_13 = 1.0, TRIM_INPUT_14 = 1.0,
    parameter real TRIM_OUTPUT_0 = 1.0,
    parameter real TRIM_OUTPUT_1 = 1.0, TRIM_OUTPUT_2 = 1.0,
    parameter real TRIM_OUTPUT_3 = 1.0, TRIM_OUTPUT_4 = 1.0, TRIM_OUTPUT_5 = 1.0, TRIM_OUTPUT_6 = 1.0,
    parameter real TRIM_OUTPUT_7 = 1.0, TRIM_OUTPUT_8 = 1.0, TRIM_OUTPUT_9 = 1.0, TRIM_OUTPUT_10 = 1.0,
    parameter real TRIM_OUTPUT_11 = 1.0, TRIM_OUTPUT_12 = 1.0, TRIM_OUTPUT_13 = 1.0, TRIM_OUTPUT_14 = 1.0,

    // Residual offset of the comparator, as an error of the threshold in volts. Zero is the
    // nominal die. The comparator_offset row gives 0.24 mV sigma at slow.
    parameter real OFFSET = 0.0,

    // Comparator delay against the ramp slope. 87.3 ns at 70 mV/us at tt (datasheet, offset
    // storage table), and about 15 ns more for each halving of the slope (114, 98 and 84 ns at
    // 35, 70 and 140 mV/us in the fast corner's failure note on the second-stage store).
    parameter real TD_REFERENCE = 87.3e-9,
    parameter real SLOPE_REFERENCE = 70e3,
    parameter real TD_PER_OCTAVE = 15e-9,

    // PHASE fall to PMOS_ON, 20 ns at tt (powerup_break_before_make), and the ramp ceiling,
    // 4.3 us at tt (ceiling_end)
    parameter real BREAK_BEFORE_MAKE = 20e-9,
    parameter real CEILING = 4.3e-6
) (
    input  logic       PHASE,
    input  logic       READY,
    input  logic [3:0] CODE,
    input  logic [3:0] TRIM,
    output logic       PMOS_ON,
    output real        WIDTH
);

    // Die values
    // A testbench may overwrite these between pulses, so that one compilation runs many dies.

    real unit_currents [15] = '{
        I_UNIT_0, I_UNIT_1, I_UNIT_2, I_UNIT_3, I_UNIT_4,
        I_UNIT_5, I_UNIT_6, I_UNIT_7, I_UNIT_8, I_UNIT_9,
        I_UNIT_10, I_UNIT_11, I_UNIT_12, I_UNIT_13, I_UNIT_14
    };
    real trim_inputs [15] = '{
        TRIM_INPUT_0, TRIM_INPUT_1, TRIM_INPUT_2, TRIM_INPUT_3, TRIM_INPUT_4,
        TRIM_INPUT_5, TRIM_INPUT_6, TRIM_INPUT_7, TRIM_INPUT_8, TRIM_INPUT_9,
        TRIM_INPUT_10, TRIM_INPUT_11, TRIM_INPUT_12, TRIM_INPUT_13, TRIM_INPUT_14
    };
    real trim_outputs [15] = '{
        TRIM_OUTPUT_0, TRIM_OUTPUT_1, TRIM_OUTPUT_2, TRIM_OUTPUT_3, TRIM_OUTPUT_4,
        TRIM_OUTPUT_5, TRIM_OUTPUT_6, TRIM_OUTPUT_7, TRIM_OUTPUT_8, TRIM_OUTPUT_9,
        TRIM_OUTPUT_10, TRIM_OUTPUT_11, TRIM_OUTPUT_12, TRIM_OUTPUT_13, TRIM_OUTPUT_14
    };
    real n0_current = I_N0;
    real hp_current = I_H;
    real offset_voltage = OFFSET;

    // Delay equation
    // With I_U/I_H = R_H/(4 R_X) from the two cores, threshold/slope below is the
    // architecture's C_R * R_H * (R_L/R_X) * k * f(TRIM) * (N0 + CODE).

    // Units 0, 1 to 2, 3 to 6 and 7 to 14 belong to bits 0 to 3, in the DAC and in the trim.
    // The sums are written out, because Icarus ran them as loops eight times slower.

    function automatic real threshold(input logic [3:0] code);
        real current = n0_current;
        if (code[0]) current += unit_currents[0];
        if (code[1]) current += unit_currents[1] + unit_currents[2];
        if (code[2]) current += unit_currents[3] + unit_currents[4] + unit_currents[5] + unit_currents[6];
        if (code[3]) current += unit_currents[7] + unit_currents[8] + unit_currents[9] + unit_currents[10]
                                + unit_currents[11] + unit_currents[12] + unit_currents[13] + unit_currents[14];
        return R_L * current + offset_voltage;
    endfunction

    function automatic real ramp_current(input logic [3:0] trim);
        real inputs = INPUT_UNITS;
        real outputs = OUTPUT_UNITS;
        if (trim[0]) inputs += trim_inputs[0];
        else outputs += trim_outputs[0];
        if (trim[1]) inputs += trim_inputs[1] + trim_inputs[2];
        else outputs += trim_outputs[1] + trim_outputs[2];
        if (trim[2]) inputs += trim_inputs[3] + trim_inputs[4] + trim_inputs[5] + trim_inputs[6];
        else outputs += trim_outputs[3] + trim_outputs[4] + trim_outputs[5] + trim_outputs[6];
        if (trim[3]) inputs += trim_inputs[7] + trim_inputs[8] + trim_inputs[9] + trim_inputs[10]
                              + trim_inputs[11] + trim_inputs[12] + trim_inputs[13] + trim_inputs[14];
        else outputs += trim_outputs[7] + trim_outputs[8] + trim_outputs[9] + trim_outputs[10]
                        + trim_outputs[11] + trim_outputs[12] + trim_outputs[13] + trim_outputs[14];
        return hp_current * MIRROR_GAIN * outputs / inputs;
    endfunction

    function automatic real slope(input logic [3:0] trim);
        return ramp_current(trim) / C_R;
    endfunction

    function automatic real comparator_delay(input real ramp_slope);
        return TD_REFERENCE + TD_PER_OCTAVE * $ln(SLOPE_REFERENCE / ramp_slope) / $ln(2.0);
    endfunction

    // width from PMOS_ON rising, before the ceiling
    function automatic real width(input logic [3:0] code, input logic [3:0] trim);
        real ramp_slope = slope(trim);
        return threshold(code) / ramp_slope + comparator_delay(ramp_slope);
    endfunction

    // Pulse
    // Every PHASE edge starts a new pulse number, so a pulse that PHASE high has ended
    // cannot be set again by its own pending delay.

    int unsigned pulse_number = 0;
    logic running = 1'b0;
    logic unknown = 1'b0;
    realtime started;

    initial WIDTH = 0.0;

    assign PMOS_ON = unknown ? 1'bx : (running && !PHASE);

    task automatic run_pulse(input int unsigned number, input real length);
        #(BREAK_BEFORE_MAKE * 1e9);
        if (number == pulse_number) begin
            running = 1'b1;
            started = $realtime;
            #(length * 1e9);
            if (number == pulse_number) begin
                running = 1'b0;
                WIDTH = length;
            end
        end
    endtask

    // Icarus 13 gave $isunknown of a known concatenation as 1, so the reduction XOR is used.
    real length;

    always @(negedge PHASE) begin
        pulse_number++;
        if (READY === 1'b1 && ^{CODE, TRIM} !== 1'bx) begin
            length = width(CODE, TRIM);
            fork
                run_pulse(pulse_number, (length < CEILING) ? length : CEILING);
            join_none
        end else if (READY !== 1'b0) begin
            unknown = 1'b1;
        end
    end

    always @(posedge PHASE) begin
        pulse_number++;
        unknown = 1'b0;
        if (running) begin
            running = 1'b0;
            WIDTH = ($realtime - started) * 1e-9;
        end
    end

endmodule
