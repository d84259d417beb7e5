//------------------------------------------------------------------------------
// conrill_lock.sv  Lock and loss-of-lock detector
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module conrill_lock (
    input  logic               clk,     // ckl
    input  logic               rst_n,
    input  logic               en,      // loop closed; low clears the window and the flags
    input  logic               skip,    // this cycle's phi is not a measurement (cal refresh)
    input  logic signed [31:0] phi,     // UI, Q.16
    input  logic        [7:0]  fine,
    output logic               good,    // window mean below 0.1 UI this cycle
    output logic               lock,
    output logic               lol,     // one-cycle pulse while locked
    output logic signed [31:0] mean16   // 16-cycle sum of phi, UI, Q.16
);
    localparam int unsigned NWIN  = 16;
    localparam int unsigned NGOOD = 32;
    localparam logic signed [21:0] THR     = 22'sd1638;    // 1.6 UI, Q.10: 0.1 UI mean
    localparam logic        [21:0] LOL_THR = 22'd8192;     // 8 UI, Q.10: 0.5 UI mean of |phi|
    localparam logic        [2:0]  LOL_WINS = 3'd7;        // 8 windows in a row
    localparam logic        [7:0]  FINE_LO = 8'd5;         // 2 % of the range
    localparam logic        [7:0]  FINE_HI = 8'd250;

    logic signed [15:0] phi_s;           // clamped to +-32 UI, Q.10
    logic        [15:0] phi_abs;
    logic signed [15:0] win [NWIN];
    logic signed [21:0] sum;
    logic        [4:0]  fill;
    logic        [5:0]  good_cnt;
    logic        [21:0] abs_sum;         // |phi| over the current disjoint window
    logic        [3:0]  abs_n;
    logic        [2:0]  bad_wins;
    logic        [6:0]  end_cnt;         // cycles with the fine word near an end

    assign phi_s = (phi > 32'sd2097151)  ? 16'sd32767 :
                   (phi < -32'sd2097152) ? -16'sd32768 :
                                           16'(phi >>> 6);
    assign phi_abs = phi_s[15] ? 16'(-phi_s) : 16'(phi_s);
    assign mean16  = 32'(sum) <<< 6;
    assign good    = en && (fill == 5'(NWIN)) && (sum < THR) && (sum > -THR);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < NWIN; i++) win[i] <= '0;
            sum <= '0; fill <= '0; good_cnt <= '0; lock <= 1'b0; lol <= 1'b0;
            abs_sum <= '0; abs_n <= '0; bad_wins <= '0; end_cnt <= '0;
        end else if (!en) begin
            for (int i = 0; i < NWIN; i++) win[i] <= '0;
            sum <= '0; fill <= '0; good_cnt <= '0; lock <= 1'b0; lol <= 1'b0;
            abs_sum <= '0; abs_n <= '0; bad_wins <= '0; end_cnt <= '0;
        end else if (!skip) begin
            // sliding window of phi
            win[0] <= phi_s;
            for (int i = 1; i < NWIN; i++) win[i] <= win[i-1];
            sum <= sum + 22'(phi_s) - 22'(win[NWIN-1]);
            if (fill != 5'(NWIN)) fill <= fill + 5'd1;

            // lock: 32 good windows in a row
            if (good) begin
                if (good_cnt != 6'(NGOOD)) good_cnt <= good_cnt + 6'd1;
                if (good_cnt == 6'(NGOOD - 1)) lock <= 1'b1;
            end else if (!lock) begin
                good_cnt <= '0;
            end

            // loss of lock: disjoint 16-cycle windows of |phi|
            lol <= 1'b0;
            abs_n <= abs_n + 4'd1;
            if (abs_n == 4'd15) begin
                abs_sum <= '0;
                if (abs_sum + 22'(phi_abs) > LOL_THR) begin
                    bad_wins <= bad_wins + 3'd1;
                    if (lock && bad_wins == LOL_WINS) lol <= 1'b1;
                end else begin
                    bad_wins <= '0;
                end
            end else begin
                abs_sum <= abs_sum + 22'(phi_abs);
            end

            // loss of lock: fine word at an end
            if (fine <= FINE_LO || fine >= FINE_HI) begin
                if (end_cnt != 7'd127) end_cnt <= end_cnt + 7'd1;
                else if (lock) lol <= 1'b1;
            end else begin
                end_cnt <= '0;
            end
        end else begin
            lol <= 1'b0;
        end
    end
endmodule
