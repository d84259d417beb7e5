//------------------------------------------------------------------------------
// tb_pi.sv  Unit bench of conrill_pi: constant phi, one line a cycle
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_pi;
    logic ckl = 1, rst_n = 0, en = 0, hold = 0, freeze = 0;
    logic signed [31:0] phi;
    logic [15:0] kp, ki;
    logic [7:0] fine;
    logic signed [24:0] integ;
    int phi_v, kp_v, ki_v, ncyc, hold_v, init_v, freeze_v;

    conrill_pi dut (.ckl(ckl), .rst_n(rst_n), .en(en), .hold(hold), .freeze(freeze), .shift(1'b0), .jump(9'sd0), .phi(phi), .kp(kp), .ki(ki),
                    .fine_init(8'(init_v)), .integ_init(8'(init_v)), .fine(fine), .integ(integ));

    always #2000 ckl = ~ckl;

    initial begin
        if (!$value$plusargs("phi=%d", phi_v)) phi_v = 0;        // Q.16 UI
        if (!$value$plusargs("kp=%d", kp_v)) kp_v = 5120;
        if (!$value$plusargs("ki=%d", ki_v)) ki_v = 154;
        if (!$value$plusargs("ncyc=%d", ncyc)) ncyc = 64;
        if (!$value$plusargs("hold=%d", hold_v)) hold_v = 0;
        if (!$value$plusargs("init=%d", init_v)) init_v = 128;
        if (!$value$plusargs("freeze=%d", freeze_v)) freeze_v = 0;
        phi = 0; kp = 16'(kp_v); ki = 16'(ki_v); hold = hold_v[0]; freeze = freeze_v[0];
        repeat (2) @(negedge ckl);
        rst_n = 1;
        @(negedge ckl);                   // open loop: presets load
        $display("OPEN fine=%0d integ=%0d", fine, integ);
        @(posedge ckl); en = 1; phi = 32'(phi_v);
        for (int k = 0; k < ncyc; k++) begin
            @(negedge ckl); #1;
            $display("CYC %0d fine=%0d integ=%0d", k, fine, integ);
        end
        $finish;
    end
endmodule
