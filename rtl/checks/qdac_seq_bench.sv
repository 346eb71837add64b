// Self-checking testbench of qdac_seq around an analog model of the calibration trial
`timescale 1ns / 1ps

module qdac_seq_bench;

    `include "qdac_seq_model.svh"

    localparam real DONE_LIMIT = 2000.0;
    localparam int TRIALS = 5;
    localparam int RESET_SAMPLES = 3;
    localparam int RESET_CYCLES = 3;
    localparam int RESTART_CYCLES = 2;
    localparam int IDLE_CYCLES = 8;
    localparam int WAIT_CYCLES = $rtoi(DONE_LIMIT / PERIOD_NS) + 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic [7:0] code_in = 8'd0;
    logic       sign_in = 1'b0;
    logic [7:0] code;
    logic       sign;
    logic [4:0] trim;
    logic       bb_rst;
    logic       cmp_en;
    logic       done;

    qdac_seq dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    int failures = 0;
    int case_index = -1;

    task automatic fail(input string message);
        failures++;
        $display("FAIL: case %0d at %.3f ns: %0s", case_index, $realtime, message);
    endtask

    // Driver retiming
    logic [7:0] drive_code = 8'd0;
    logic       drive_sign = 1'b0;
    logic       drive_rst = 1'b0;
    logic       strobe = 1'b0;
    logic [4:0] first_half_trim = 5'd0;

    // Core
    // BB moves in half samples, so a trim that changes on a falling edge
    // is seen by the bank for exactly the half sample after it.
    real  bb = 0.0;
    real  product = 0.0;
    real  offset = 0.0;
    logic latch = 1'bx;

    assign cmp = latch;

    function automatic real advance(input real level, input logic [4:0] bank);
        real g_array;
        real g_total;
        real v_th;
        if (drive_rst)
            return V_RESET;
        g_array = drive_code * G_UNIT;
        g_total = g_array + G_LOAD;
        v_th = (g_array * (drive_sign ? VREFH : VREFL) + G_LOAD * VCM) / g_total;
        return v_th + (level - v_th) * $exp(-g_total * PERIOD_NS * 0.5e-9 / (c_bb[bank] * (1.0 + product)));
    endfunction

    always @(negedge clk)
        bb = advance(bb, first_half_trim);

    // The strobe decides on BB at the end of the sample before it, and the
    // latch holds that answer until the next strobe.
    always @(posedge clk) begin
        bb = advance(bb, trim);
        if (cmp_en === 1'b1 && strobe !== 1'b1)
            latch <= #(DECISION_NS) (bb > TAP + offset);
        drive_code = code;
        drive_sign = sign;
        drive_rst = bb_rst;
        strobe = cmp_en;
        first_half_trim = trim;
        check_sample();
    end

    // Sequencer outputs after each falling edge
    // Icarus 13 gave $isunknown of a concatenation as 1 with every bit known,
    // so the outputs are reduced with XOR instead.
    localparam int RESET = 0, SEARCH = 1, DONE = 2;

    logic       armed = 1'b0;
    int         output_kind = RESET;
    logic       in_reset;
    logic       done_before;
    logic [7:0] code_taken;
    logic       sign_taken;
    logic [16:0] outputs;

    always @(negedge clk) begin
        in_reset = !rst_n;
        done_before = done;
        code_taken = code_in;
        sign_taken = sign_in;
        #1;
        if (in_reset)
            armed = 1'b1;
        if (armed) begin
            outputs = {code, sign, trim, bb_rst, cmp_en, done};
            if ((^outputs) === 1'bx)
                fail($sformatf("unknown output: code %b sign %b trim %b bb_rst %b cmp_en %b done %b",
                               code, sign, trim, bb_rst, cmp_en, done));
            if (in_reset) begin
                if (bb_rst !== 1'b0 || cmp_en !== 1'b0 || done !== 1'b0 || trim !== 5'b10000)
                    fail($sformatf("in reset: bb_rst %b cmp_en %b done %b trim %b",
                                   bb_rst, cmp_en, done, trim));
            end else if (done === 1'b1) begin
                if (code !== code_taken || sign !== sign_taken)
                    fail($sformatf("after done: code %0d sign %b, code_in %0d sign_in %b",
                                   code, sign, code_taken, sign_taken));
                if (bb_rst !== 1'b0 || cmp_en !== 1'b0)
                    fail($sformatf("after done: bb_rst %b cmp_en %b", bb_rst, cmp_en));
            end else if (done_before === 1'b1) begin
                fail("done fell without a reset");
            end
        end
        output_kind = in_reset ? RESET : done === 1'b1 ? DONE : SEARCH;
    end

    // Trim changes only while the retimed reset holds BB. The change that
    // rst_n forces is left out: it belongs to no search.
    always @(trim)
        if (armed && rst_n === 1'b1) begin
            if (clk !== 1'b0)
                fail($sformatf("trim changed to %0d on a rising edge", trim));
            if (drive_rst !== 1'b1)
                fail($sformatf("trim changed to %0d while the retimed bb_rst is low", trim));
        end

    // Trial waveform at the driver, one sample at a time
    int   reset_run = 0;
    int   charge_run = 0;
    int   strobes = 0;
    int   reset_runs = 0;
    logic searching = 1'b0;
    logic last_reset = 1'b0;

    task automatic check_sample;
        if (output_kind == SEARCH) begin
            if (!searching) begin
                searching = 1'b1;
                reset_run = 0;
                charge_run = 0;
                strobes = 0;
                reset_runs = 0;
                last_reset = 1'b0;
            end
            if (drive_rst === 1'b1) begin
                if (drive_code !== 8'd0 || strobe !== 1'b0)
                    fail($sformatf("reset sample with code %0d strobe %b", drive_code, strobe));
                if (charge_run != 0)
                    fail($sformatf("%0d charging samples end without a strobe", charge_run));
                charge_run = 0;
                if (reset_run == 0)
                    reset_runs++;
                reset_run++;
            end else begin
                if (reset_run != 0 && reset_run != RESET_SAMPLES)
                    fail($sformatf("BB reset for %0d samples, not %0d", reset_run, RESET_SAMPLES));
                reset_run = 0;
                if (strobe === 1'b1) begin
                    strobes++;
                    if (drive_code !== 8'd0)
                        fail($sformatf("array on with code %0d in the strobe sample", drive_code));
                    if (charge_run != TRIAL_SAMPLES)
                        fail($sformatf("strobe after %0d charging samples, not %0d", charge_run, TRIAL_SAMPLES));
                    charge_run = 0;
                end else if (drive_code === 8'(TRIAL_CODE) && drive_sign === 1'b1) begin
                    if (charge_run == 0 && !last_reset)
                        fail("charging starts without a BB reset before it");
                    charge_run++;
                    if (charge_run > TRIAL_SAMPLES)
                        fail($sformatf("charging sample %0d of %0d", charge_run, TRIAL_SAMPLES));
                end else begin
                    fail($sformatf("search sample with code %0d sign %b and neither reset nor strobe",
                                   drive_code, drive_sign));
                end
            end
            last_reset = drive_rst === 1'b1;
        end else begin
            if (searching && output_kind == DONE) begin
                if (!last_reset || reset_run != RESET_SAMPLES)
                    fail($sformatf("search ends after %0d samples of BB reset, not %0d",
                                   reset_run, RESET_SAMPLES));
                if (strobes != TRIALS || reset_runs != TRIALS + 1)
                    fail($sformatf("search with %0d strobes and %0d resets, not %0d and %0d",
                                   strobes, reset_runs, TRIALS, TRIALS + 1));
            end
            searching = 1'b0;
        end
    endtask

    // Code engine
    // code_in, sign_in and rst_n are launched on the rising edge.
    int  seed = 11;
    real release_time = 0.0;
    real done_time = -1.0;

    always @(posedge done)
        done_time = $realtime;

    task automatic cycles(input int count);
        repeat (count) begin
            @(posedge clk);
            code_in = $random(seed);
            sign_in = $random(seed);
        end
    endtask

    task automatic release_reset;
        rst_n = 1'b1;
        release_time = $realtime;
        done_time = -1.0;
    endtask

    task automatic run_case(input int index);
        int waited;
        case_index = index;
        @(posedge clk);
        rst_n = 1'b0;
        product = case_product[index];
        offset = case_offset[index];
        cycles(RESET_CYCLES);
        release_reset();

        // Reset in the middle of the search
        if (case_interrupt[index] > 0) begin
            cycles(case_interrupt[index]);
            rst_n = 1'b0;
            cycles(RESTART_CYCLES);
            release_reset();
        end

        waited = 0;
        while (done !== 1'b1 && waited < WAIT_CYCLES) begin
            cycles(1);
            waited++;
        end
        cycles(IDLE_CYCLES);

        if (done_time < 0.0)
            fail("no done");
        else if (done_time - release_time > DONE_LIMIT)
            fail($sformatf("done %.1f ns after reset release", done_time - release_time));
        if (trim !== 5'(case_trim[index]))
            fail($sformatf("trim %0d, best %0d", trim, case_trim[index]));
        $display("case %0d: product %.4f offset %.1f mV restart %0d: trim %0d (best %0d), done %.1f ns",
                 index, product, offset * 1e3, case_interrupt[index], trim, case_trim[index],
                 done_time - release_time);
    endtask

    initial begin
        load_model();
        bb = VCM;
        for (int index = 0; index < CASES; index++)
            run_case(index);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
