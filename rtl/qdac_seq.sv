// Start-up calibration of the C_BB trim. After rst_n rises we run a five-step
// successive-approximation search on trim, MSB first, in which every trial
// resets BB, charges it with code 64 for four samples and strobes the
// comparator. A trial bit is kept when the comparator finds BB above the tap.
// Once the search is over, done is set, trim holds its result and code_in and
// sign_in pass straight through.
//
// Every register changes on the falling edge of clk. qdac_driver retimes code,
// sign, bb_rst and cmp_en on the rising edge, so they settle half a sample
// before the driver takes them and hold half a sample after, at any corner.
// The code engine launches code_in, sign_in and rst_n on the rising edge.
module qdac_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [7:0] code_in,
    input  logic       sign_in,
    output logic [7:0] code,
    output logic       sign,
    output logic [4:0] trim,
    output logic       bb_rst,
    output logic       cmp_en,
    output logic       done
);

    localparam logic [4:0] TRIM_RESET = 5'b10000;
    localparam logic [7:0] TRIAL_CODE = 8'd64;
    localparam logic [2:0] CLOSING_STAGE = 3'd5;
    localparam logic [5:0] LAST_STEP = {CLOSING_STAGE, 3'd3};

    // Search position
    // step counts the cycles of the search, stage is the trial (5 is the
    // closing reset) and phase the cycle within it.
    logic [5:0] step;
    logic [2:0] stage;
    logic [2:0] phase;
    logic       keep;
    logic [4:0] next_trim;

    assign stage = step[5:3];
    assign phase = step[2:0];

    // Trim update
    // The answer for the previous bit is applied together with the new trial
    // bit in phase 2. bb_rst, set in phase 0, reaches BB on the next rising
    // edge and is held there until the rising edge after phase 3, so the
    // falling edge of phase 2 lies in the middle of the retimed reset. trim
    // goes to cbb_bank without retiming and must change only there.
    always_comb begin
        next_trim = trim;
        if (stage != 3'd0 && !keep)
            next_trim = next_trim & ~(5'd1 << (3'd5 - stage));
        if (stage != CLOSING_STAGE)
            next_trim = next_trim | (5'd1 << (3'd4 - stage));
    end

    always_ff @(negedge clk) begin
        if (!rst_n) begin
            step   <= '0;
            keep   <= 1'b0;
            trim   <= TRIM_RESET;
            done   <= 1'b0;
            code   <= code_in;
            sign   <= sign_in;
            bb_rst <= 1'b0;
            cmp_en <= 1'b0;
        end else if (done || step == LAST_STEP) begin
            // Idle pass-through
            done   <= 1'b1;
            code   <= code_in;
            sign   <= sign_in;
            bb_rst <= 1'b0;
            cmp_en <= 1'b0;
        end else begin
            step <= step + 6'd1;

            // Comparator answer
            // cmp_en was set on the last falling edge and strobed the latch on
            // the rising edge since, half a sample ago; the latch has decided
            // (1.6 ns at ss_cold) and holds its answer until the next strobe.
            if (phase == 3'd0)
                keep <= cmp;

            if (phase == 3'd2)
                trim <= next_trim;

            // Trial waveform
            case (phase)
                3'd0, 3'd1, 3'd2: begin
                    bb_rst <= 1'b1;
                    code   <= 8'd0;
                    sign   <= 1'b0;
                    cmp_en <= 1'b0;
                end
                3'd7: begin
                    bb_rst <= 1'b0;
                    code   <= 8'd0;
                    sign   <= 1'b0;
                    cmp_en <= 1'b1;
                end
                default: begin
                    bb_rst <= 1'b0;
                    code   <= TRIAL_CODE;
                    sign   <= 1'b1;
                    cmp_en <= 1'b0;
                end
            endcase
        end
    end

endmodule
