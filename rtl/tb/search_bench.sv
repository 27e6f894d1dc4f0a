// Self-checking testbench of zcs_search, alone and in closed loop with the timer model

`timescale 1ns / 1ps

module search_bench;

    // converter, as in the specification's bench
    localparam real R_SERIES = 5.5;          // TEG 5 Ohm and the inductor's 0.5 Ohm
    localparam real INDUCTANCE = 100e-6;
    localparam real V_OUT = 1.0;
    localparam real V_DIODE = 0.7;
    localparam real PHASE_HIGH = 15e-6;
    localparam real PHASE_LOW = 25e-6;
    localparam real LATCH_DELAY = 10e-9;
    localparam logic [3:0] TRIM_NOMINAL = 4'd7;

    // search rows
    localparam int RESET_CODE = 8;
    localparam int LOOP_PULSES = 20;
    localparam int SETTLE_LIMIT = 16;
    localparam int MIN_TAIL = 4;
    localparam int MAX_PULSES = 64;

    logic PHASE = 1'b0;
    logic RST_N = 1'b1;
    logic READY = 1'b0;
    logic scripted = 1'b1;
    logic scripted_early = 1'b0;
    logic latch_early = 1'b0;
    wire EARLY = scripted ? scripted_early : latch_early;
    wire [3:0] CODE;
    wire PMOS_ON;
    real WIDTH;

    zcs_search search (.PHASE, .RST_N, .READY, .EARLY, .CODE);
    zcs_timer_model timer (.PHASE, .READY, .CODE, .TRIM(TRIM_NOMINAL), .PMOS_ON, .WIDTH);

    int failures = 0;
    int checks = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // Inductor
    // The far end of the inductor sits at 0 V with the NMOS on, at VOUT with the PMOS on and
    // behind a body diode otherwise. Each interval is solved exactly, and a diode interval
    // stops at zero current.

    real v_teg = 0.06;
    real current = 0.0;
    real far_end = V_OUT + V_DIODE;
    int diode = 1;
    realtime updated = 0;

    function automatic real settle(input real start, input real teg, input real node, input real seconds);
        real final_value = (teg - node) / R_SERIES;
        return final_value + (start - final_value) * $exp(-R_SERIES * seconds / INDUCTANCE);
    endfunction

    // diode: 1 into VOUT, -1 from VSS, 0 for a switch
    task automatic advance(input real node, input int through_diode);
        real next = settle(current, v_teg, far_end, ($realtime - updated) * 1e-9);
        if (diode * next < 0.0) next = 0.0;
        current = next;
        updated = $realtime;
        diode = through_diode;
        far_end = node;
    endtask

    task automatic release_switch();
        if (current >= 0.0) advance(V_OUT + V_DIODE, 1);
        else advance(-V_DIODE, -1);
    endtask

    // Pulse record

    int pulses = 0;
    int pulse_code [MAX_PULSES];
    real pulse_current [MAX_PULSES];
    real pulse_length [MAX_PULSES];
    realtime pulse_start;
    realtime last_fall;
    int falls_without_pulse = 0;
    int short_break = 0;

    always @(posedge PHASE) advance(0.0, 0);

    always @(negedge PHASE) begin
        last_fall = $realtime;
        release_switch();
    end

    always @(posedge PMOS_ON) begin
        advance(V_OUT, 0);
        pulse_start = $realtime;
        if ($realtime - last_fall < 10.0) short_break++;
        if (pulses < MAX_PULSES) pulse_code[pulses] = CODE;
    end

    always @(negedge PMOS_ON) begin
        advance(V_OUT, 0);
        release_switch();
        if (pulses < MAX_PULSES) begin
            pulse_current[pulses] = current;
            pulse_length[pulses] = ($realtime - pulse_start) * 1e-9;
        end
        pulses++;
        latch_early <= #(LATCH_DELAY * 1e9) (current > 0.0);
    end

    // PHASE cycles

    task automatic phase_high(input real seconds);
        PHASE = 1'b1;
        #(seconds * 1e9);
    endtask

    task automatic phase_low(input real seconds);
        PHASE = 1'b0;
        #(seconds * 1e9);
    endtask

    task automatic start(input real teg, input bit stale_early);
        READY = 1'b0;
        PHASE = 1'b0;
        v_teg = teg;
        current = 0.0;
        far_end = V_OUT + V_DIODE;
        diode = 1;
        updated = $realtime;
        latch_early = stale_early;
        scripted_early = stale_early;
        RST_N = 1'b1;
        #1;
        RST_N = 1'b0;
        #1000;
        pulses = 0;
    endtask

    // Scripted EARLY
    // Cycle k rises with READY at ready_rise[k], falls with READY at ready_fall[k], and shows
    // early[k] from 5 us after its fall. CODE is read 1 us after each rise and compared with
    // expected_codes[k].

    int expected_codes [16];

    task automatic scripted_case(input string name, input int count, input bit [15:0] ready_rise,
                                 input bit [15:0] ready_fall, input bit [15:0] early);
        int pulses_expected = 0;
        scripted = 1'b1;
        start(0.06, 1'b1);
        READY = ready_rise[0];
        #9000 RST_N = 1'b1;
        #1000;
        for (int k = 0; k < count; k++) begin
            phase_high(1e-6);
            check(CODE === expected_codes[k], $sformatf("%s: rise %0d gives code %0d, expected %0d",
                                                         name, k + 1, CODE, expected_codes[k]));
            #6000 READY = ready_fall[k];
            pulses_expected += ready_fall[k];
            #8000;
            phase_low(5e-6);
            scripted_early = early[k];
            #19000 if (k < 15) READY = ready_rise[k + 1];
            #1000;
        end
        check(pulses == pulses_expected, $sformatf("%s: %0d pulses, expected %0d",
                                                    name, pulses, pulses_expected));
    endtask

    // Closed loop
    // The expected trajectory comes from the turn-off current that each code gives in closed
    // form: cycle 1 runs at the reset code, a pulse ending with positive current moves the code
    // up and one ending with negative current moves it down, within 0 to 15, and one rise after
    // READY is skipped.

    function automatic real turnoff_current(input int code, input real teg);
        real length = timer.width(code[3:0], TRIM_NOMINAL);
        real charged = settle(0.0, teg, 0.0, PHASE_HIGH);
        if (length > timer.CEILING) length = timer.CEILING;
        charged = settle(charged, teg, V_OUT + V_DIODE, timer.BREAK_BEFORE_MAKE);
        return settle(charged, teg, V_OUT, length);
    endfunction

    function automatic int settle_index(input int count);
        int low = pulse_code[count - 1];
        int high = low;
        int first = count - 1;
        for (int index = count - 2; index >= 0; index--) begin
            if (pulse_code[index] < low) low = pulse_code[index];
            if (pulse_code[index] > high) high = pulse_code[index];
            if (high - low > 1) break;
            first = index;
        end
        return (count - first < MIN_TAIL) ? -1 : first;
    endfunction

    // ready_during_high: READY rises while PHASE is high, so the first pulse comes before the
    // skipped rise. reset_early: RST_N is released before READY, after ready_cycles cycles.
    task automatic loop_case(input string name, input real teg, input bit ready_during_high,
                             input bit reset_early, input int ready_cycles, input bit stale_early);
        int expected [LOOP_PULSES];
        int zero_low = -1;
        int pair_low;
        int first;
        int code;
        string trajectory;

        scripted = 1'b0;
        start(teg, stale_early);
        if (reset_early) RST_N = 1'b1;
        #9000;

        // cycles before READY
        for (int k = 0; k < ready_cycles; k++) begin
            phase_high(1e-6);
            check(CODE === RESET_CODE, $sformatf("%s: code %0d with READY low in cycle %0d",
                                                     name, CODE, k + 1));
            #14000;
            phase_low(PHASE_LOW);
        end
        check(pulses == 0, $sformatf("%s: %0d pulses with READY low", name, pulses));

        // READY, and RST_N with it unless released before
        if (ready_during_high) begin
            phase_high(PHASE_HIGH / 2);
            READY = 1'b1;
            RST_N = 1'b1;
            #(PHASE_HIGH / 2 * 1e9);
        end else begin
            #1000 READY = 1'b1;
            RST_N = 1'b1;
            #5000;
        end
        for (int k = 0; k < LOOP_PULSES + 2 && pulses < LOOP_PULSES; k++) begin
            phase_low(PHASE_LOW);
            phase_high(PHASE_HIGH);
        end

        check(pulses == LOOP_PULSES, $sformatf("%s: %0d pulses, expected %0d",
                                               name, pulses, LOOP_PULSES));
        if (pulses < LOOP_PULSES) return;

        // expected trajectory
        expected[0] = RESET_CODE;
        for (int n = 1; n < LOOP_PULSES; n++) begin
            code = expected[n - 1];
            if (n == 1 && ready_during_high) expected[n] = code;
            else if (turnoff_current(code, teg) > 0.0) expected[n] = (code == 15) ? 15 : code + 1;
            else expected[n] = (code == 0) ? 0 : code - 1;
        end
        for (int n = 0; n < LOOP_PULSES; n++) begin
            check(pulse_code[n] == expected[n], $sformatf("%s: pulse %0d at code %0d, expected %0d",
                                                          name, n + 1, pulse_code[n], expected[n]));
            check($abs(pulse_current[n] - turnoff_current(pulse_code[n], teg)) < 1e-6,
                  $sformatf("%s: pulse %0d ends at %.4f mA, expected %.4f mA", name, n + 1,
                            pulse_current[n] * 1e3, turnoff_current(pulse_code[n], teg) * 1e3));
        end

        // settling and the final pair
        first = settle_index(LOOP_PULSES);
        check(first >= 0 && first + 1 <= SETTLE_LIMIT,
              $sformatf("%s: settles in %0d cycles, limit %0d", name, first + 1, SETTLE_LIMIT));
        // A search that saturates must end on its end code.
        for (int c = 0; c < 16; c++)
            if (turnoff_current(c, teg) > 0.0) zero_low = c;
        pair_low = (zero_low < 0) ? 0 : (zero_low == 15) ? 14 : zero_low;
        for (int n = (first < 0 ? 0 : first); n < LOOP_PULSES; n++)
            check(pulse_code[n] == pair_low || pulse_code[n] == pair_low + 1,
                  $sformatf("%s: settled at code %0d, expected %0d or %0d", name,
                            pulse_code[n], pair_low, pair_low + 1));
        for (int n = LOOP_PULSES - MIN_TAIL; n < LOOP_PULSES; n++)
            if (zero_low < 0 || zero_low == 15)
                check(pulse_code[n] == (zero_low < 0 ? 0 : 15),
                      $sformatf("%s: pulse %0d at code %0d, saturated expected", name, n + 1,
                                pulse_code[n]));
        trajectory = "";
        for (int n = 0; n < LOOP_PULSES; n++) trajectory = $sformatf("%s %0d", trajectory, pulse_code[n]);
        $display("%s: codes%s, settled in %0d cycles", name, trajectory, first + 1);
    endtask

    initial begin
        // scripted EARLY, bit k of each word for cycle k + 1
        expected_codes = '{8, 9, 10, 11, 12, 13, 14, 15, 15, 15, 15, 15, 0, 0, 0, 0};
        scripted_case("early high", 12, 16'hffff, 16'hffff, 16'hffff);
        expected_codes = '{8, 7, 6, 5, 4, 3, 2, 1, 0, 0, 0, 0, 0, 0, 0, 0};
        scripted_case("early low", 12, 16'hffff, 16'hffff, 16'h0000);
        expected_codes = '{8, 9, 8, 9, 8, 9, 8, 9, 0, 0, 0, 0, 0, 0, 0, 0};
        scripted_case("early alternating", 8, 16'hffff, 16'hffff, 16'h5555);
        expected_codes = '{8, 8, 8, 8, 8, 8, 9, 10, 0, 0, 0, 0, 0, 0, 0, 0};
        scripted_case("ready low five cycles", 8, 16'hffe0, 16'hffe0, 16'hffff);
        expected_codes = '{8, 8, 8, 8, 8, 8, 8, 9, 10, 0, 0, 0, 0, 0, 0, 0};
        scripted_case("ready low five cycles, rising in phase high", 9, 16'hffc0, 16'hffe0, 16'hffff);
        expected_codes = '{8, 9, 10, 11, 11, 11, 10, 9, 0, 0, 0, 0, 0, 0, 0, 0};
        scripted_case("ready drops two cycles", 8, 16'hffcf, 16'hffe7, 16'h0007);

        // closed loop, RST_N with READY
        loop_case("loop 60 mV", 0.06, 1'b0, 1'b0, 1, 1'b0);
        loop_case("loop 90 mV", 0.09, 1'b0, 1'b0, 1, 1'b0);
        loop_case("loop 120 mV", 0.12, 1'b0, 1'b0, 1, 1'b0);
        loop_case("loop 150 mV", 0.15, 1'b0, 1'b0, 1, 1'b0);
        loop_case("loop 180 mV", 0.18, 1'b0, 1'b0, 1, 1'b0);
        loop_case("loop 60 mV, READY in phase high", 0.06, 1'b1, 1'b0, 1, 1'b0);
        loop_case("loop 150 mV, READY in phase high", 0.15, 1'b1, 1'b0, 1, 1'b0);
        loop_case("saturation at 0, 30 mV", 0.03, 1'b0, 1'b0, 1, 1'b0);
        loop_case("saturation at 15, 300 mV", 0.30, 1'b0, 1'b0, 1, 1'b0);

        // closed loop, RST_N released before READY with a stale EARLY
        loop_case("early reset 60 mV", 0.06, 1'b1, 1'b1, 5, 1'b1);
        loop_case("early reset 150 mV", 0.15, 1'b0, 1'b1, 5, 1'b1);
        loop_case("early reset 180 mV, stale EARLY low", 0.18, 1'b1, 1'b1, 5, 1'b0);

        check(short_break == 0, $sformatf("%0d pulses start under 10 ns after PHASE falls", short_break));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #1e9;
        $fatal(1, "search_bench did not finish within 1 s of simulated time");
    end

endmodule
