// Smoke testbench for qdac_seq with a behavioural comparator
`timescale 1ns / 1ps

module qdac_seq_tb;

    localparam real PERIOD = 15.625;
    localparam int DONE_EDGE = 44;
    localparam int RUN_EDGES = 60;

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

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %s (at %0t ps)", message, $time);
    endtask

    // Driver retiming and comparator
    // The driver retimes cmp_en on the rising edge, which strobes the latch;
    // its answer is shown from that edge to the next rising edge, and
    // inverted otherwise. A sequencer that reads cmp on any falling edge but
    // the one after the strobe therefore finds a wrong trim.
    int   target = 0;
    logic answer = 1'b0;
    logic window = 1'b0;

    always @(posedge clk) begin
        window <= cmp_en;
        if (cmp_en)
            answer <= (trim <= target);
    end

    assign cmp = window ? answer : ~answer;

    // Cycle checker
    // Inputs only change on the rising edge, so values read at the falling
    // edge are the ones the sequencer samples.
    int         edges_high = 0;
    int         reset_run = 0;
    int         done_edge = 0;
    int         clocks_seen = 0;
    int         stage;
    int         phase;
    logic       was_rst_n;
    logic [7:0] was_code_in;
    logic       was_sign_in;
    logic [4:0] last_trim;

    always @(negedge clk) begin
        was_rst_n = rst_n;
        was_code_in = code_in;
        was_sign_in = sign_in;
        last_trim = trim;
        #1;
        clocks_seen++;

        if ((^{code, sign, trim, bb_rst, cmp_en, done}) === 1'bx)
            fail($sformatf("unknown output code=%b sign=%b trim=%b bb_rst=%b cmp_en=%b done=%b",
                           code, sign, trim, bb_rst, cmp_en, done));

        if (!was_rst_n) begin
            edges_high = 0;
            done_edge = 0;
            if (code !== was_code_in || sign !== was_sign_in)
                fail("no pass-through during reset");
            if (bb_rst !== 1'b0 || cmp_en !== 1'b0 || done !== 1'b0)
                fail("control asserted during reset");
            if (trim !== 5'b10000)
                fail($sformatf("trim %b during reset", trim));
        end else begin
            edges_high++;
            stage = (edges_high - 1) / 8;
            phase = (edges_high - 1) % 8;

            if (done && done_edge == 0)
                done_edge = edges_high;

            if (edges_high < DONE_EDGE) begin
                if (done !== 1'b0)
                    fail($sformatf("done early on edge %0d", edges_high));
                if (phase <= 2) begin
                    if (bb_rst !== 1'b1 || code !== 8'd0 || sign !== 1'b0 || cmp_en !== 1'b0)
                        fail($sformatf("edge %0d: reset phase wrong", edges_high));
                end else if (phase <= 6) begin
                    if (bb_rst !== 1'b0 || code !== 8'd64 || sign !== 1'b1 || cmp_en !== 1'b0)
                        fail($sformatf("edge %0d: charge phase wrong", edges_high));
                end else begin
                    if (bb_rst !== 1'b0 || code !== 8'd0 || sign !== 1'b0 || cmp_en !== 1'b1)
                        fail($sformatf("edge %0d: strobe phase wrong", edges_high));
                end
                if (stage == 5 && phase > 2)
                    fail($sformatf("edge %0d: search too long", edges_high));
            end else begin
                if (done !== 1'b1)
                    fail($sformatf("done low on edge %0d", edges_high));
                if (code !== was_code_in || sign !== was_sign_in)
                    fail($sformatf("no pass-through after done on edge %0d", edges_high));
                if (bb_rst !== 1'b0 || cmp_en !== 1'b0)
                    fail($sformatf("control asserted after done on edge %0d", edges_high));
            end

            // Trim may only move inside the retimed BB reset
            reset_run = bb_rst ? reset_run + 1 : 0;
            if (trim !== last_trim && !(bb_rst && (reset_run == 2 || reset_run == 3)))
                fail($sformatf("trim changed %b -> %b on edge %0d outside bb_rst cycles 2 and 3",
                               last_trim, trim, edges_high));
        end
    end

    // Stimulus
    int seed = 7;

    task automatic cycles(input int count);
        repeat (count) begin
            @(posedge clk);
            code_in = $random(seed);
            sign_in = $random(seed);
        end
    endtask

    task automatic search(input int goal);
        target = goal;
        @(posedge clk) rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(RUN_EDGES);
        if (done_edge != DONE_EDGE)
            fail($sformatf("target %0d: done on edge %0d, expected %0d", goal, done_edge, DONE_EDGE));
        if (trim !== goal[4:0])
            fail($sformatf("target %0d: found trim %0d", goal, trim));
        $display("target %2d: trim %2d, done on edge %0d", goal, trim, done_edge);
    endtask

    initial begin
        // Reset state
        // four rising edges hold three falling edges
        cycles(4);
        if (clocks_seen != 3)
            fail("clock not running");

        // Searches
        search(0);
        search(1);
        search(12);
        search(16);
        search(31);
        for (int goal = 0; goal < 32; goal++)
            search(goal);

        // Reset in the middle of a search
        target = 5;
        @(posedge clk) rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(20);
        if (done !== 1'b0 || edges_high != 20)
            fail("search not running before the second reset");
        rst_n = 1'b0;
        cycles(2);
        if (trim !== 5'b10000 || bb_rst !== 1'b0 || done !== 1'b0)
            fail("reset during search did not return to idle");
        search(9);

        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL: %0d checks failed", failures);
        $finish;
    end

endmodule
