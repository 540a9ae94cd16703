// Pin decode for the filter core and the production test path.
module nf_ctrl (
    input  logic       mode,
    input  logic       mid,
    input  logic [3:0] code,
    input  logic [1:0] sel,
    input  logic       test_en,
    output logic       hi1,
    output logic       hi1_b,
    output logic       part1,
    output logic       part1_b,
    output logic       load1,
    output logic       load1_b,
    output logic       hi2,
    output logic       hi2_b,
    output logic       part2,
    output logic       part2_b,
    output logic       load2,
    output logic       load2_b,
    output logic       hi,
    output logic       hi_b,
    output logic       part,
    output logic       part_b,
    output logic [3:0] c,
    output logic       en0,
    output logic       en1,
    output logic       en2,
    output logic       bufen,
    output logic       rhi,
    output logic       rhi_b,
    output logic       rpart,
    output logic       rpart_b
);

    // Bandwidth mode and capacitor code
    // The partial shunts are on in high and middle mode, the main shunts in high mode
    // alone, so mode wins over mid.
    assign hi     = mode;
    assign hi_b   = ~mode;
    assign part   = mode | mid;
    assign part_b = ~part;
    assign c      = code;

    // Copies of the mode lines for biquad 1 and biquad 2
    // The output taps keep hi, hi_b, part and part_b. No single kit buffer can drive the
    // shunt gates of the whole filter within its maximum load, so each biquad has its own,
    // and its main shunts are split between the transconductors (hi) and the load cells (load).
    assign hi1     = hi;
    assign hi1_b   = hi_b;
    assign part1   = part;
    assign part1_b = part_b;
    assign load1   = hi;
    assign load1_b = hi_b;
    assign hi2     = hi;
    assign hi2_b   = hi_b;
    assign part2   = part;
    assign part2_b = part_b;
    assign load2   = hi;
    assign load2_b = hi_b;

    // Test channel select, all off while test_en is low
    assign en0   = test_en & (sel == 2'b00);
    assign en1   = test_en & (sel == 2'b01);
    assign en2   = test_en & (sel == 2'b10);
    assign bufen = test_en;

    // Reference tap follows the mode only in test, and idles on its low-mode tails otherwise
    assign rhi     = mode & test_en;
    assign rhi_b   = ~rhi;
    assign rpart   = part & test_en;
    assign rpart_b = ~rpart;

endmodule
