//------------------------------------------------------------------------------
// conrill_band.sv  Range trim pick and band search on div_cnt
//------------------------------------------------------------------------------
// With pick, a start first sets the range trim at band 18 and the fine word's mid code (the sequencer
// holds fine = 128 and the bias filter bypassed through the search): three steps of successive
// approximation from trim 4 keep the largest trim whose 16-cycle count lies below the target
// x (1 + 1/16 + 1/128), else 0. Each step waits TRIM_SETTLE cycles for the bias (13 ns at tt), so the
// pick takes 3 x 42 = 126 cycles, and 24 more before the search when its last step drops the trim.
`timescale 1ps/1fs

module conrill_band (
    input  logic        ckl,
    input  logic        rst_n,
    input  logic        start,          // one-cycle pulse
    input  logic        abort,
    input  logic [24:0] n_q20,          // N, Q5.20
    input  logic [9:0]  q,              // div_cnt, ckp = ckv/2 while the gate is open
    input  logic        pick,           // at start: pick the trim, else take pre_trim
    input  logic [2:0]  pre_trim,
    input  logic        load_trim,      // preset start: trim <= pre_trim
    output logic [2:0]  trim,
    output logic [4:0]  band,
    output logic        cnt_en,
    output logic        busy,
    output logic        done,           // one-cycle pulse: band final
    output logic signed [19:0] err_q8,  // target - count of the final band, 32-cycle window, Q.8
    output logic        [15:0] step_q8  // count of band b+1 - count of band b, 32 cycles, Q.8; 0 unknown
);
    typedef enum logic [2:0] {IDLE, SETTLE, GATE, READ, DECIDE} st_t;
    st_t st;

    localparam logic [5:0] TRIM_SETTLE = 6'd24;   // 7.4 tau at 13 ns; 1 % of a trim step at 21 ns
    localparam logic [4:0] TRIM_BAND   = 5'd18;   // the array's logarithmic centre

    logic [2:0]  step;                  // 0..4 successive approximation, 5 band b, 6 band b+1
    logic        tphase;                // trim steps 0..2
    logic        tsettle;               // the trim moved: the next settle waits for the bias
    logic [2:0]  tsar;                  // trims kept so far
    logic [4:0]  sar;                   // bands decided so far
    logic [5:0]  win, wcnt;
    logic [9:0]  q0, cnt;
    logic signed [19:0] diff, diff_lo;
    logic [4:0]  b_lo;

    // window lengthens as the search narrows
    always_comb begin
        if (tphase) win = 6'd16;
        else case (step)
            3'd0, 3'd1, 3'd2: win = 6'd8;
            3'd3, 3'd4:       win = 6'd16;
            default:          win = 6'd32;
        endcase
    end

    // target - count, Q.8: ckp counts W N / 2 in W reference cycles
    logic [16:0] target;                // W N / 2, Q.8, below 512 counts
    assign target = (win == 6'd8) ? 17'(n_q20 >> 10) : (win == 6'd16) ? 17'(n_q20 >> 9) : 17'(n_q20 >> 8);
    // trim steps: target x (1 + 1/16 + 1/128)
    logic [18:0] thr;
    assign thr  = tphase ? 19'(target) + 19'(target >> 4) + 19'(target >> 7) : 19'(target);
    assign diff = $signed({1'b0, thr}) - $signed({2'b0, cnt, 8'd0});

    function automatic logic [19:0] mag(input logic signed [19:0] x);
        mag = x[19] ? 20'(-x) : 20'(x);
    endfunction

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; step <= '0; sar <= '0; band <= 5'd16; cnt_en <= 1'b0; wcnt <= '0;
            q0 <= '0; cnt <= '0; diff_lo <= '0; b_lo <= '0; done <= 1'b0; err_q8 <= '0; step_q8 <= '0;
            trim <= 3'd4; tphase <= 1'b0; tsettle <= 1'b0; tsar <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                step <= '0; sar <= '0; cnt_en <= 1'b0; st <= SETTLE; wcnt <= '0; tsar <= '0;
                tphase <= pick;
                band <= pick ? TRIM_BAND : 5'd16;
                trim <= pick ? 3'd4 : pre_trim;
                tsettle <= pick || (pre_trim != trim);
            end else if (abort) begin
                st <= IDLE; cnt_en <= 1'b0; tphase <= 1'b0;
            end else case (st)
                IDLE: ;
                SETTLE: begin                                   // DCO settles on the new band or trim
                    if (tsettle && wcnt != TRIM_SETTLE - 6'd1) wcnt <= wcnt + 6'd1;
                    else begin
                        cnt_en <= 1'b1; q0 <= q; wcnt <= '0; st <= GATE; tsettle <= 1'b0;
                    end
                end
                GATE: begin                                     // gate follows cnt_en at the next ref edge
                    wcnt <= wcnt + 6'd1;
                    if (wcnt == win - 6'd1) begin cnt_en <= 1'b0; st <= READ; end
                end
                READ: begin
                    cnt <= q - q0; st <= DECIDE;
                end
                DECIDE: begin
                    st <= SETTLE; wcnt <= '0;
                    if (tphase) begin                           // below the limit: keep the trim
                        if (diff > 0) tsar <= trim;
                        if (step == 3'd2) begin
                            if (diff <= 0) begin trim <= tsar; tsettle <= (tsar != trim); end
                            tphase <= 1'b0; step <= '0; band <= 5'd16;
                        end else begin
                            trim <= ((diff > 0) ? trim : tsar) | (3'd2 >> step);
                            tsettle <= 1'b1; step <= step + 3'd1;
                        end
                    end else if (step < 3'd5) begin
                        if (diff >= 0) sar <= band;             // below target: keep the bit
                        if (step == 3'd4) begin
                            band <= (diff >= 0) ? band : sar;
                        end else begin
                            band <= ((diff >= 0) ? band : sar) | (5'd8 >> step);
                        end
                        step <= step + 3'd1;
                    end else if (step == 3'd5) begin            // band b, then its neighbour above
                        diff_lo <= diff; b_lo <= band;
                        if (band == 5'd31) begin
                            err_q8 <= diff; step_q8 <= '0; done <= 1'b1; st <= IDLE;
                        end else begin
                            band <= band + 5'd1; step <= 3'd6;
                        end
                    end else begin                              // nearest to the target at mid code
                        step_q8 <= (diff_lo <= diff) ? '0 : (diff_lo - diff > 20'sd65535) ? 16'hFFFF
                                                         : 16'(diff_lo - diff);
                        if (mag(diff) < mag(diff_lo)) err_q8 <= diff;
                        else begin band <= b_lo; err_q8 <= diff_lo; end
                        done <= 1'b1; st <= IDLE;
                    end
                end
                default: st <= IDLE;
            endcase
            if (load_trim) trim <= pre_trim;
        end
    end

    assign busy = (st != IDLE);
endmodule
