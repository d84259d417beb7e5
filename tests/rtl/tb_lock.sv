//------------------------------------------------------------------------------
// tb_lock.sv  Unit bench of conrill_lock: phi pattern from plusargs
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module tb_lock;
    logic clk = 0, rst_n, en = 0, good, lock, lol;
    logic signed [16:0] phi = 0;
    logic [7:0] fine = 128;
    int phi_lock, phi_after, fine_after, ncyc, steady;

    conrill_lock dut (.clk(clk), .rst_n(rst_n), .en(en), .skip(1'b0), .phi(phi), .fine(fine),
                      .good(good), .lock(lock), .lol(lol));
    always #2000 clk = ~clk;

    initial begin
        if (!$value$plusargs("lockphi=%d", phi_lock)) phi_lock = 0;      // Q.16 UI before the change
        if (!$value$plusargs("phi=%d", phi_after)) phi_after = 0;        // alternating sign after
        if (!$value$plusargs("fine=%d", fine_after)) fine_after = 128;
        if (!$value$plusargs("ncyc=%d", ncyc)) ncyc = 300;
        if (!$value$plusargs("steady=%d", steady)) steady = 0;              // no sign alternation
        #1 rst_n = 0;
        #5000 rst_n = 1;
        @(negedge clk) en = 1;
        for (int k = 0; k < 200; k++) begin
            phi = 17'(((k % 2 || steady) ? phi_lock : -phi_lock) >>> 6);    // Q.16 plusarg to Q.10
            @(negedge clk);
            if (lock) begin $display("LOCK %0d", k); break; end
        end
        for (int k = 0; k < ncyc; k++) begin
            phi = 17'(((k % 2) ? phi_after : -phi_after) >>> 6);
            fine = 8'(fine_after);
            @(negedge clk);
            if (lol) $display("LOL %0d", k);
        end
        $finish;
    end
endmodule
