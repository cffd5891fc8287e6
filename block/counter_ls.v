// The sign-off block (issue 2, step 7): a 4-bit counter of kit stdcells on the 1.2 V supply;
// each count bit leaves the block at 3.3 V through one coral_ls_up_xc_x1.
// The level shifters are instantiated by hand: OpenROAD's UPF flow does not insert
// shifters between the top domain and another one (KIT-NOTES).
module counter_ls (
    input  wire       clk,
    input  wire       rst_n,      // asynchronous, active low (maps onto sg13g2_dfrbp_1 RESET_B)
    // the count at 3.3 V; scalar ports so that layout labels and CDL pins need no bus syntax
    output wire       q_hv0,
    output wire       q_hv1,
    output wire       q_hv2,
    output wire       q_hv3
);
    reg [3:0] count;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) count <= 4'd0;
        else        count <= count + 4'd1;

    coral_ls_up_xc_x1 ls0 (.A(count[0]), .X(q_hv0));
    coral_ls_up_xc_x1 ls1 (.A(count[1]), .X(q_hv1));
    coral_ls_up_xc_x1 ls2 (.A(count[2]), .X(q_hv2));
    coral_ls_up_xc_x1 ls3 (.A(count[3]), .X(q_hv3));
endmodule
