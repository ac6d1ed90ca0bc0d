// ----------------------------------------------------------------------------
// tb_cal_fsm.sv  calibration controller against its reference model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_cal_fsm;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam real PERIOD        = 390.625;   // 2.56 MHz
    localparam real HALF          = PERIOD / 2.0;
    localparam real LATCH_DELAY   = 2.0;       // comparator and SR latch
    localparam real RAMP_NOMINAL  = 0.225;     // Vref T / (2 tau1), single-ended
    localparam real TAP           = 0.2219;    // half a low-end LSB below the ideal ramp
    localparam real CFIX          = 0.77;      // of Cnom
    localparam real CUNIT         = 0.0213;    // of Cnom
    localparam real RESIDUAL      = 0.014;     // calibrated tau, within the bank's reach
    localparam int  POWER_UP_WAIT = 24;        // rising edges held in the reset state after release
    localparam int  RUN_STEP      = 20;        // search step that starts the run
    localparam int  CASE_EDGES    = POWER_UP_WAIT + 26;   // rising edges a case runs after release
    localparam int  MESSAGES      = 25;        // failure reports printed in full
    localparam int  MAX_EDGES     = 12000;     // whole-bench bound

    localparam logic [4:0] NOMINAL_CODE = 5'b01011;
    localparam logic [4:0] FIRST_TRIAL  = 5'b10000;
    localparam logic [3:0] WAIT_NOISE   = 4'bzx01;   // q through the wait, bit 0 first

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       q     = 1'b0;
    wire  [4:0] code;
    wire        rst1, rst2, dsw, hold, sel, dac_force, done;

    cal_fsm dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .q      (q),
        .code   (code),
        .rst1   (rst1),
        .rst2   (rst2),
        .dsw    (dsw),
        .hold   (hold),
        .sel    (sel),
        .\force (dac_force),
        .done   (done)
    );

    localparam int OUTPUTS = 12;
    wire [OUTPUTS - 1:0] outputs = {code, rst1, rst2, dsw, hold, sel, dac_force, done};

    function automatic string output_name(input int index);
        case (index)
            11, 10, 9, 8, 7: return $sformatf("code[%0d]", index - 7);
            6:               return "rst1";
            5:               return "rst2";
            4:               return "dsw";
            3:               return "hold";
            2:               return "sel";
            1:               return "force";
            0:               return "done";
            default:         return "?";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------
    // The cases that drive q to x or z are counted apart as well: in RTL the
    // code must take 0 for an unresolved q; on gates an x on q is a value
    // that no silicon carries, and the gates pass it on.
    int                  failures            = 0;
    int                  unresolved_failures = 0;
    bit                  unresolved_case     = 1'b0;
    logic [OUTPUTS - 1:0] unknown_seen       = '0;   // outside those cases
    logic [OUTPUTS - 1:0] unknown_unresolved = '0;   // in them
    bit          reset_asserted = 1'b0;
    int          edges          = 0;
    int          done_edge      = 0;   // rising edge after release that raised done

    task automatic fail(input string what);
        failures++;
        if (unresolved_case)
            unresolved_failures++;
        if (failures <= MESSAGES)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Plant: integrator 1 and the comparator
    // ------------------------------------------------------------------------
    // The ramp at the decision is RAMP_NOMINAL x (periods integrated) / (k C/Cnom).
    real  k       = 1.0;
    real  charge  = 0.0;
    real  x1      = 0.0;
    bit   stream  = 1'b0;

    int   inject_step  = -1;     // search step whose decision is spoilt
    logic inject_value = 1'bx;
    bit   wait_noise   = 1'b0;   // q runs 1, 0, x, z through the wait

    function automatic real capacitance(input int value);
        return CFIX + CUNIT * value;
    endfunction

    function automatic real ramp(input real factor, input int value);
        return RAMP_NOMINAL / (factor * capacitance(value));
    endfunction

    // truncating search with an ideal comparator: the largest code whose ramp clears the tap
    function automatic int ideal_code(input real factor);
        for (int value = 31; value >= 0; value--)
            if (ramp(factor, value) > TAP)
                return value;
        return 0;
    endfunction

    // mid-half sample: outputs are steady there
    task automatic plant_sample();
        if (rst1 === 1'b1)
            charge = 0.0;
        else if (dsw === 1'b1)
            charge += 0.5;

        if ($isunknown(code))
            x1 = 0.0;
        else
            x1 = charge * ramp(k, code);
    endtask

    // ------------------------------------------------------------------------
    // Reference model of the sequence
    // ------------------------------------------------------------------------
    int         ref_edges  = 0;        // rising edges since rst_n was released
    bit         ref_fallen = 1'b0;     // a falling edge since the last rising one
    logic [4:0] ref_code   = NOMINAL_CODE;

    // search step 1 is the rising edge that ends the wait; the wait is step 0 and below
    function automatic int ref_step();
        return ref_edges - POWER_UP_WAIT;
    endfunction

    always @(negedge rst_n) begin
        ref_edges  = 0;
        ref_fallen = 1'b0;
        ref_code   = NOMINAL_CODE;
        done_edge  = 0;
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            ref_edges  = ref_edges + 1;
            ref_fallen = 1'b0;
            if (ref_step() == 1)
                ref_code = FIRST_TRIAL;
        end
    end

    // bit b is decided in the window that starts at step 2 + 3 (4 - b)
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            ref_fallen = 1'b1;
            if (ref_step() >= 2 && ref_step() <= 16 && (ref_step() - 2) % 3 == 2) begin
                int b;
                b = 4 - (ref_step() - 4) / 3;
                ref_code[b] = (q === 1'b1);
                if (b > 0)
                    ref_code[b - 1] = 1'b1;
            end
        end
    end

    function automatic logic [OUTPUTS - 1:0] reference_outputs();
        logic rst1_e, rst2_e, dsw_e, hold_e, sel_e, force_e, done_e;
        int   step, window, phase;
        bit   decided;

        step = ref_step();
        if (step <= 1) begin
            {rst1_e, rst2_e, dsw_e, hold_e, sel_e, force_e, done_e} = 7'b1101110;
        end else if (step < RUN_STEP) begin
            window  = (step - 2) / 3;               // 0..4 bits 4..0, 5 verify
            phase   = (step - 2) % 3;               // integrate, settle, decide
            decided = phase == 2 && ref_fallen;
            rst1_e  = decided;
            rst2_e  = window == 5 ? decided : 1'b1;
            dsw_e   = phase == 0;
            hold_e  = 1'b1;
            sel_e   = !(window == 5 && decided);
            force_e = 1'b1;
            done_e  = 1'b0;
        end else begin
            {rst1_e, rst2_e, dsw_e, hold_e, sel_e, force_e, done_e} = 7'b0010001;
        end

        return {ref_code, rst1_e, rst2_e, dsw_e, hold_e, sel_e, force_e, done_e};
    endfunction

    task automatic check_outputs(input string when);
        logic [OUTPUTS - 1:0] expected;
        expected = reference_outputs();

        if (reset_asserted)
            for (int i = 0; i < OUTPUTS; i++)
                if ($isunknown(outputs[i])) begin
                    if (unresolved_case)
                        unknown_unresolved[i] = 1'b1;
                    else
                        unknown_seen[i] = 1'b1;
                end

        for (int i = OUTPUTS - 1; i >= 0; i--)
            if (outputs[i] !== expected[i])
                fail($sformatf("%s %s is %b, reference %b (edge %0d after release, k %0.3f)",
                               when, output_name(i), outputs[i], expected[i], ref_edges, k));
    endtask

    // ------------------------------------------------------------------------
    // Clock, sampling and checks
    // ------------------------------------------------------------------------
    initial begin
        forever begin
            #(HALF / 2.0) plant_sample();
            #(HALF / 2.0 - 1.0) check_outputs("before edge:");
            #1.0 clk = ~clk;
        end
    end

    always @(clk) begin
        #1.0 check_outputs(clk ? "after rising edge:" : "after falling edge:");
    end

    // any event on an output during the wait, glitches included
    always @(outputs) begin
        if (reset_asserted && rst_n === 1'b1 && ref_step() <= 0)
            fail($sformatf("outputs moved to %b during the wait (edge %0d after release)", outputs, ref_edges));
    end

    always @(posedge done) begin
        if (rst_n === 1'b1)
            done_edge = ref_edges;
    end

    // comparator decides on its rising edge; its latch settles LATCH_DELAY later
    always @(posedge clk) begin
        logic decision;
        decision = sel === 1'b1 ? x1 > TAP : stream;
        stream   = ~stream;
        #(LATCH_DELAY);
        if (rst_n === 1'b1 && ref_step() == inject_step)
            q = inject_value;
        else if (wait_noise && ref_step() <= 0)
            q = WAIT_NOISE[ref_edges % 4];
        else
            q = decision;
    end

    always @(posedge clk) begin
        edges++;
        if (edges > MAX_EDGES) begin
            fail("bench ran past its edge bound");
            report_and_finish();
        end
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    task automatic wait_rising(input int count);
        repeat (count) @(posedge clk);
    endtask

    // rst_n moves a quarter period after a rising edge, clear of both edges
    task automatic assert_reset();
        @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b0;
        reset_asserted = 1'b1;
        #1.0 check_outputs("asynchronous reset:");
    endtask

    task automatic release_reset();
        @(posedge clk);
        #(PERIOD / 4.0) rst_n = 1'b1;
    endtask

    task automatic run_case(input real factor, input string label);
        int ideal;
        real ratio;

        assert_reset();
        k = factor;
        wait_rising(3);
        release_reset();
        wait_rising(CASE_EDGES);

        ideal = ideal_code(factor);
        ratio = factor * capacitance(code);
        $display("case %-16s k %0.3f: code %2d, ideal %2d, tau ratio %0.4f", label, factor, code, ideal, ratio);

        if (done !== 1'b1)
            fail($sformatf("%s: done is %b after %0d edges", label, done, CASE_EDGES));
        if (done_edge != POWER_UP_WAIT + RUN_STEP)
            fail($sformatf("%s: done rose at edge %0d after release, not %0d", label, done_edge,
                           POWER_UP_WAIT + RUN_STEP));
        if (inject_step < 0 && code !== ideal[4:0])
            fail($sformatf("%s: code %0d, ideal %0d", label, code, ideal));
        if (inject_step < 0 && factor >= 0.70 && factor <= 1.30 && (ratio > 1.0 + RESIDUAL || ratio < 1.0 - RESIDUAL))
            fail($sformatf("%s: tau ratio %0.4f outside 1 +- %0.3f", label, ratio, RESIDUAL));
    endtask

    task automatic report_and_finish();
        // masks first: Icarus miscounts $countones of an expression
        logic [OUTPUTS - 1:0] unknown_any, unknown_only_unresolved;
        unknown_any = unknown_seen | unknown_unresolved;
        unknown_only_unresolved = unknown_unresolved & ~unknown_seen;
        $display("failures = %0d", failures);
        $display("unknown = %0d", $countones(unknown_any));
        $display("unresolved_q_failures = %0d", unresolved_failures);
        $display("unresolved_q_unknown = %0d", $countones(unknown_only_unresolved));
        $finish(0);
    endtask

    initial begin
        // reset from power-up: no output may stay unknown
        #5.0 rst_n = 1'b0;
        reset_asserted = 1'b1;
        wait_rising(6);

        // known answers of the model itself
        if (ideal_code(1.00) != 11) fail("model: ideal code at k 1.00 is not 11");
        if (ideal_code(1.40) != 0)  fail("model: ideal code at k 1.40 is not 0");
        if (ideal_code(0.70) != 31) fail("model: ideal code at k 0.70 is not 31");

        run_case(1.00, "nominal");
        if (code !== 5'd11) fail("nominal RC does not end at code 11");

        run_case(1.40, "range top");
        if (code !== 5'd0) fail("k 1.40 does not end at code 0");

        run_case(0.70, "range bottom");
        if (code !== 5'd31) fail("k 0.70 does not end at code 31");

        for (int step = 0; step <= 70; step++)
            run_case(0.70 + 0.01 * step, "sweep");

        // second rst_n pulse in the middle of the search
        assert_reset();
        k = 0.85;
        wait_rising(3);
        release_reset();
        wait_rising(POWER_UP_WAIT + 9);
        assert_reset();
        wait_rising(4);
        release_reset();
        wait_rising(CASE_EDGES);
        $display("case %-16s k %0.3f: code %2d, ideal %2d", "reset mid-search", k, code, ideal_code(k));
        if (code !== ideal_code(k))
            fail("search after a second rst_n pulse did not reach the ideal code");

        // second rst_n pulse in the middle of the wait: the wait starts again
        assert_reset();
        k = 1.15;
        wait_rising(3);
        release_reset();
        wait_rising(POWER_UP_WAIT / 2);
        assert_reset();
        wait_rising(2);
        release_reset();
        wait_rising(CASE_EDGES);
        $display("case %-16s k %0.3f: code %2d, ideal %2d, done at edge %0d", "reset mid-wait", k, code,
                 ideal_code(k), done_edge);
        if (code !== ideal_code(k))
            fail("search after a rst_n pulse in the wait did not reach the ideal code");
        if (done_edge != POWER_UP_WAIT + RUN_STEP)
            fail($sformatf("reset mid-wait: done rose at edge %0d after the last release, not %0d",
                           done_edge, POWER_UP_WAIT + RUN_STEP));

        // q runs 1, 0, x, z through the wait; no output may move
        wait_noise = 1'b1;
        run_case(0.90, "q noise in wait");
        wait_noise = 1'b0;

        // unresolved latch while bit 3 is read (step 7), then bit 1 (step 13)
        unresolved_case = 1'b1;
        inject_step  = 7;
        inject_value = 1'bx;
        run_case(1.00, "q x at bit 3");
        if (code !== 5'b00111)
            fail($sformatf("q x at bit 3: code %b, expected 00111", code));

        inject_step  = 13;
        inject_value = 1'bz;
        run_case(0.70, "q z at bit 1");
        if (code !== 5'b11101)
            fail($sformatf("q z at bit 1: code %b, expected 11101", code));
        inject_step = -1;
        unresolved_case = 1'b0;

        report_and_finish();
    end

    // the decided bit must read 0, never X, half a period after a spoilt decision
    always @(negedge clk) begin
        if (rst_n === 1'b1 && inject_step >= 0 && ref_step() == inject_step) begin
            #1.0;
            if (code[4 - (inject_step - 4) / 3] !== 1'b0)
                fail($sformatf("code bit %0d is %b after q was %b", 4 - (inject_step - 4) / 3,
                               code[4 - (inject_step - 4) / 3], inject_value));
        end
    end

endmodule
