//------------------------------------------------------------------------------
// conrill_lock.sv  Lock and loss-of-lock detector
//------------------------------------------------------------------------------
// Running sums, no sample history:
//   good   the mean of phi over the last 16 cycles within 0.1 UI, judged every 4 cycles from four
//          4-cycle sums (held for the next 4)
//   lock   good from a whole window on, for 32 cycles (9 judgements in a row)
//   lol    mean |phi| above 0.5 UI in 8 disjoint 16-cycle windows in a row, or the fine word within
//          2 % of an end for 128 cycles (a pulse, while locked)
`timescale 1ps/1fs

module conrill_lock (
    input  logic               clk,     // ckl
    input  logic               rst_n,
    input  logic               en,      // loop closed; low clears the windows and the flags
    input  logic               skip,    // this cycle's phi is not a measurement (cal refresh)
    input  logic signed [16:0] phi,     // UI, Q.10
    input  logic        [7:0]  fine,
    output logic               good,
    output logic               lock,
    output logic               lol
);
    localparam logic signed [15:0] THR      = 16'sd102;     // 1.6 UI, Q.6: 0.1 UI mean
    localparam logic        [15:0] LOL_THR  = 16'd512;      // 8 UI, Q.6: 0.5 UI mean of |phi|
    localparam logic        [2:0]  LOL_WINS = 3'd7;         // 8 windows in a row
    localparam logic        [7:0]  FINE_LO  = 8'd5;         // 2 % of the range
    localparam logic        [7:0]  FINE_HI  = 8'd250;

    logic signed [11:0] phi_s;          // clamped to +-32 UI, Q.6
    logic        [10:0] phi_abs;
    logic signed [13:0] part, part_n;   // phi over the current 4 cycles
    logic signed [13:0] h0, h1, h2;     // the three 4-cycle sums before it
    logic signed [15:0] sum_n;          // phi over the last 16 cycles
    logic        [15:0] abs_sum, abs_n; // |phi| over the window
    logic        [3:0]  n;              // cycle in the window
    logic        [1:0]  fill;           // 4-cycle sums held, to 3
    logic        [3:0]  good_cnt;       // good judgements in a row
    logic        [2:0]  bad_wins;
    logic        [6:0]  end_cnt;        // cycles with the fine word near an end

    assign phi_s   = (phi > 17'sd32767)  ? 12'sd2047 :
                     (phi < -17'sd32768) ? -12'sd2048 : 12'(phi >>> 4);
    assign phi_abs = phi_s[11] ? 11'(-phi_s) : 11'(phi_s);
    assign part_n  = part + 14'(phi_s);
    assign sum_n   = 16'(part_n) + 16'(h0) + 16'(h1) + 16'(h2);
    assign abs_n   = abs_sum + 16'(phi_abs);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            part <= '0; h0 <= '0; h1 <= '0; h2 <= '0; fill <= '0; good_cnt <= '0; abs_sum <= '0; n <= '0;
            good <= 1'b0; lock <= 1'b0; lol <= 1'b0; bad_wins <= '0; end_cnt <= '0;
        end else if (!en) begin
            part <= '0; h0 <= '0; h1 <= '0; h2 <= '0; fill <= '0; good_cnt <= '0; abs_sum <= '0; n <= '0;
            good <= 1'b0; lock <= 1'b0; lol <= 1'b0; bad_wins <= '0; end_cnt <= '0;
        end else if (!skip) begin
            lol <= 1'b0;
            n   <= n + 4'd1;

            // lock: 16-cycle mean from four 4-cycle sums
            if (n[1:0] == 2'd3) begin
                part <= '0; h0 <= part_n; h1 <= h0; h2 <= h1;
                if (fill != 2'd3) fill <= fill + 2'd1;
                good <= (fill == 2'd3) && (sum_n < THR) && (sum_n > -THR);
                if ((fill == 2'd3) && (sum_n < THR) && (sum_n > -THR)) begin
                    if (good_cnt != 4'd8) good_cnt <= good_cnt + 4'd1;
                    else                  lock <= 1'b1;
                end else if (!lock) begin
                    good_cnt <= '0;
                end
            end else begin
                part <= part_n;
            end

            // loss of lock: disjoint 16-cycle windows of |phi|
            if (n == 4'd15) begin
                abs_sum <= '0;
                if (abs_n > LOL_THR) begin
                    bad_wins <= bad_wins + 3'd1;
                    if (lock && bad_wins == LOL_WINS) lol <= 1'b1;
                end else begin
                    bad_wins <= '0;
                end
            end else begin
                abs_sum <= abs_n;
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
