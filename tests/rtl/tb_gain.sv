//------------------------------------------------------------------------------
// tb_gain.sv  Unit bench of conrill_gain: operands from plusargs
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_gain;
    logic ckl = 0, rst_n = 0, restart = 0, ok;
    logic [24:0] n_q20;
    logic [15:0] phi_set_fr, kp, g_dco;
    logic [13:0] k_hat;
    logic [23:0] phi_set, k_phi;
    logic [18:0] k;
    logic [15:0] gain;
    int n_v, f_v, kp_v, g_v, kh_v, ok_at;

    conrill_gain dut (.ckl(ckl), .rst_n(rst_n), .restart(restart), .n_q20(n_q20), .phi_set_fr(phi_set_fr),
                      .kp(kp), .g_dco(g_dco), .k_hat(k_hat), .phi_set(phi_set), .k(k), .gain(gain),
                      .k_phi(k_phi), .ok(ok));
    always #2000 ckl = ~ckl;

    initial begin
        if (!$value$plusargs("n=%d", n_v)) n_v = 24903680;
        if (!$value$plusargs("phifr=%d", f_v)) f_v = 6554;
        if (!$value$plusargs("kp=%d", kp_v)) kp_v = 4608;
        if (!$value$plusargs("g=%d", g_v)) g_v = 4096;
        if (!$value$plusargs("khat=%d", kh_v)) kh_v = 4669;
        n_q20 = 25'(n_v); phi_set_fr = 16'(f_v); kp = 16'(kp_v); g_dco = 16'(g_v); k_hat = 14'(kh_v);
        #5000 rst_n = 1;
        @(negedge ckl) restart = 1;
        @(negedge ckl) restart = 0;
        ok_at = -1;
        for (int c = 0; c < 100; c++) begin
            @(negedge ckl);
            if (ok && ok_at < 0) ok_at = c + 1;
        end
        $display("RESULT phi_set=%0d k=%0d gain=%0d k_phi=%0d ok_at=%0d", phi_set, k, gain, k_phi, ok_at);
        $finish;
    end
endmodule
