// Reset test of qdac_seq: no output bit may be unknown once rst_n has been low for a few cycles
`timescale 1ns / 1ps

module qdac_seq_reset;

    localparam real PERIOD = 15.625;
    localparam int RESET_EDGES = 3;
    localparam int OUTPUT_BITS = 17;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'bx;
    logic [7:0] code_in = 8'h5a;
    logic       sign_in = 1'b1;
    logic [7:0] code;
    logic       sign;
    logic [4:0] trim;
    logic       bb_rst;
    logic       cmp_en;
    logic       done;

    qdac_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    function automatic int unknown_bits(input logic [16:0] value);
        int count = 0;
        for (int position = 0; position < OUTPUT_BITS; position++)
            count += value[position] !== 1'b0 && value[position] !== 1'b1;
        return count;
    endfunction

    int unknowns = 0;

    task automatic count(input string name, input logic [7:0] value, input int width);
        for (int position = 0; position < width; position++)
            if (value[position] !== 1'b0 && value[position] !== 1'b1) begin
                unknowns++;
                $display("FAIL: %0s[%0d] is %b after the reset", name, position, value[position]);
            end
    endtask

    initial begin
        // The registers must start unknown, or the test shows nothing. The
        // comparator's latch is left undecided throughout.
        #(PERIOD / 4);
        if (unknown_bits({code, sign, trim, bb_rst, cmp_en, done}) != OUTPUT_BITS) begin
            $display("error: outputs known before the first clock edge: code %b sign %b trim %b bb_rst %b cmp_en %b done %b",
                     code, sign, trim, bb_rst, cmp_en, done);
            $finish(0);
        end

        repeat (RESET_EDGES) @(negedge clk);
        #1;
        count("code", code, 8);
        count("sign", sign, 1);
        count("trim", trim, 5);
        count("bb_rst", bb_rst, 1);
        count("cmp_en", cmp_en, 1);
        count("done", done, 1);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
