//------------------------------------------------------------------------------
// conrill_refmon.sv  Reference monitor clocked by the divider output
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module conrill_refmon (
    input  logic ckl,
    input  logic div_rt,
    input  logic rst_n,
    input  logic arm,        // ckl domain, in lock
    output logic lost,       // div_rt domain, held until ack
    output logic lost_ckl,
    input  logic ack         // ckl domain: lost_ckl seen
);
    // ---- ckl domain ----------------------------------------------------------------------------
    logic       tog;
    logic [1:0] lost_sync;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            tog <= 1'b0; lost_sync <= '0;
        end else begin
            tog <= ~tog;
            lost_sync <= {lost_sync[0], lost};
        end
    end
    assign lost_ckl = lost_sync[1];

    // ---- div_rt domain -------------------------------------------------------------------------
    // ckl's toggle is compared as it is sampled, without a synchroniser. The monitor is armed only in
    // lock, where the divider edge sits about 1.6 ns from every ckl edge, so the sample never meets a
    // change; a synchroniser would add two periods to the detection.
    logic       tog_s;
    logic [1:0] arm_sync, ack_sync;

    always_ff @(posedge div_rt or negedge rst_n) begin
        if (!rst_n) begin
            tog_s <= 1'b0; arm_sync <= '0; ack_sync <= '0; lost <= 1'b0;
        end else begin
            tog_s    <= tog;
            arm_sync <= {arm_sync[0], arm};
            ack_sync <= {ack_sync[0], ack};
            // a divider period without a reference edge
            if (arm_sync[1] && tog == tog_s)           lost <= 1'b1;
            else if (ack_sync[1] && tog != tog_s)      lost <= 1'b0;
        end
    end
endmodule
