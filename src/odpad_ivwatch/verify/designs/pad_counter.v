// Pad counter

module pad_counter (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       enable,
    output wire [3:0] count
);

    wire       core_clock;
    wire       core_reset_n;
    wire       core_enable;
    reg  [3:0] core_count;

    // Input pads
    sg13g2_IOPadIn clock_pad   (.pad(clock),   .p2c(core_clock));
    sg13g2_IOPadIn reset_n_pad (.pad(reset_n), .p2c(core_reset_n));
    sg13g2_IOPadIn enable_pad  (.pad(enable),  .p2c(core_enable));

    // Count enabled clock edges
    // The counter is written in the top module because synth keeps the hierarchy, and a single
    // module keeps the pads and the standard cells in one cell list.
    always @(posedge core_clock or negedge core_reset_n) begin
        if (!core_reset_n)
            core_count <= 4'd0;
        else if (core_enable)
            core_count <= core_count + 4'd1;
    end

    // Output pads
    sg13g2_IOPadOut16mA count0_pad (.c2p(core_count[0]), .pad(count[0]));
    sg13g2_IOPadOut16mA count1_pad (.c2p(core_count[1]), .pad(count[1]));
    sg13g2_IOPadOut16mA count2_pad (.c2p(core_count[2]), .pad(count[2]));
    sg13g2_IOPadOut16mA count3_pad (.c2p(core_count[3]), .pad(count[3]));

endmodule
