// qdac_seq packed into one input and one output vector for ngspice d_cosim
//
// din  = {code_in[7:0], sign_in, cmp, rst_n, clk}                   (clk is din[0])
// dout = {1'b0, code[7:0], sign, trim[4:0], bb_rst, cmp_en, done}   (done is dout[0])
//
// The d_cosim shim maps vector bits MSB first, so the instance line lists
// din[11] (code_in[7]) first and clk last, and dout[17] first and done last.
// dout[17] is a spare tied low, which keeps the output 18 bits wide.
module qdac_seq_cosim (
    input  logic [11:0] din,
    output logic [17:0] dout
);

    logic [7:0] code;
    logic       sign;
    logic [4:0] trim;
    logic       bb_rst;
    logic       cmp_en;
    logic       done;

    qdac_seq sequencer (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .cmp     (din[2]),
        .sign_in (din[3]),
        .code_in (din[11:4]),
        .code    (code),
        .sign    (sign),
        .trim    (trim),
        .bb_rst  (bb_rst),
        .cmp_en  (cmp_en),
        .done    (done)
    );

    assign dout = {1'b0, code, sign, trim, bb_rst, cmp_en, done};

endmodule
