//------------------------------------------------------------------------------
// conrill_udiv.sv  Sequential unsigned divider, one quotient bit a cycle
//------------------------------------------------------------------------------
// quo = num 2^ext / den: ext more steps shift zeros in below num (the quotient must fit WN bits)
`timescale 1ps/1fs

module conrill_udiv #(
    parameter int unsigned WN = 24,            // dividend and quotient width
    parameter int unsigned WD = 16             // divisor width
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,               // takes num and den
    input  logic [WN-1:0] num,
    input  logic [WD-1:0] den,
    input  logic [2:0]    ext,                 // extra quotient bits below num's
    output logic [WN-1:0] quo,                 // saturates to all ones on a zero divisor
    output logic          busy,
    output logic          done                 // one-cycle pulse, quo valid
);
    logic [WN-1:0] n_sh;
    logic [WD:0]   rem;
    logic [WD-1:0] d;
    logic [$clog2(WN+8)-1:0] left;
    logic [WD:0]   trial;

    assign trial = {rem[WD-1:0], n_sh[WN-1]} - {1'b0, d};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_sh <= '0; rem <= '0; d <= '0; left <= '0; quo <= '0; busy <= 1'b0; done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                n_sh <= num; rem <= '0; d <= den; left <= ($clog2(WN+8))'(WN) + ($clog2(WN+8))'(ext); busy <= 1'b1;
            end else if (busy) begin
                if (d == '0) begin
                    quo <= '1; busy <= 1'b0; done <= 1'b1;
                end else begin
                    if (!trial[WD]) begin
                        rem  <= trial;
                        quo  <= {quo[WN-2:0], 1'b1};
                    end else begin
                        rem  <= {rem[WD-1:0], n_sh[WN-1]};
                        quo  <= {quo[WN-2:0], 1'b0};
                    end
                    n_sh <= n_sh << 1;
                    left <= left - 1'b1;
                    if (left == 1) begin busy <= 1'b0; done <= 1'b1; end
                end
            end
        end
    end
endmodule
