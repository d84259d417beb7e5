// conrill_lock: lock indicator judged on the 16-cycle mean of phi (review R4).
//
//   m_k   = (1/16) * sum_{j=0..15} phi_{k-j}            sliding mean, one value a reference cycle
//   good  = |m_k| < 0.1 UI                              (|sum| < 1.6 UI)
//   lock  = 1 after 32 consecutive good cycles, counted once the window holds 16 closed-loop samples
// The converter's shaped noise telescopes in the mean to <= 2 steps/16, so the threshold sits above it.
// lock is sticky until reset or en low (loss of lock comes in a later issue).
// phi is sampled on the rising edge of ckl, i.e. the value the PI used on the ref edge before it.
`timescale 1ps/1fs

module conrill_lock (
    input  logic               clk,     // ckl, rising edge
    input  logic               rst_n,   // asynchronous reset, active low
    input  logic               en,      // loop closed; low clears the window and the count
    input  logic signed [31:0] phi,     // phase error, UI, Q.16
    output logic               lock,    // lock flag
    output logic signed [31:0] mean16   // 16-cycle sum of phi, UI, Q.16 (= 16 x the mean); for status
);
    localparam int unsigned NWIN  = 16;                 // window length, cycles
    localparam int unsigned NGOOD = 32;                 // consecutive good cycles to lock
    localparam logic signed [21:0] THR = 22'sd1638;     // 1.6 UI in Q.10 (0.1 UI mean over 16)

    logic signed [15:0] phi_s;           // phi clamped to +-32 UI, Q.10: enough for a 0.1 UI judge
    logic signed [15:0] win [NWIN];      // last 16 samples
    logic signed [21:0] sum;             // running sum of the window, Q.10
    logic        [4:0]  fill;            // samples in the window, saturates at 16
    logic        [5:0]  good_cnt;        // consecutive good cycles, saturates at 32

    assign phi_s = (phi > 32'sd2097151)  ? 16'sd32767 :            // +32 UI
                   (phi < -32'sd2097152) ? -16'sd32768 :           // -32 UI
                                           16'(phi >>> 6);         // Q.16 -> Q.10

    assign mean16 = 32'(sum) <<< 6;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < NWIN; i++) win[i] <= '0;
            sum <= '0; fill <= '0; good_cnt <= '0; lock <= 1'b0;
        end else if (!en) begin
            for (int i = 0; i < NWIN; i++) win[i] <= '0;
            sum <= '0; fill <= '0; good_cnt <= '0; lock <= 1'b0;
        end else begin
            win[0] <= phi_s;
            for (int i = 1; i < NWIN; i++) win[i] <= win[i-1];
            sum <= sum + 22'(phi_s) - 22'(win[NWIN-1]);     // add the new sample, drop the oldest
            if (fill != 5'(NWIN)) fill <= fill + 5'd1;
            // judge the window as it stands (full window of the previous 16 samples)
            if (fill == 5'(NWIN) && sum < THR && sum > -THR) begin
                if (good_cnt != 6'(NGOOD)) good_cnt <= good_cnt + 6'd1;
                if (good_cnt == 6'(NGOOD - 1)) lock <= 1'b1;
            end else begin
                good_cnt <= '0;
            end
        end
    end
endmodule
