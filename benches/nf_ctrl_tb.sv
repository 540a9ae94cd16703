// Self-checking bench of nf_ctrl: the reset test, then every input combination against the decode table
`timescale 1ns/1ps

module nf_ctrl_tb;

    logic       mode, mid;
    logic [3:0] code;
    logic [1:0] sel;
    logic       test_en;

    logic       hi1, hi1_b, part1, part1_b, load1, load1_b;
    logic       hi2, hi2_b, part2, part2_b, load2, load2_b;
    logic       hi, hi_b, part, part_b, en0, en1, en2, bufen, rhi, rhi_b, rpart, rpart_b;
    logic [3:0] c;

    nf_ctrl dut (
        .mode(mode), .mid(mid), .code(code), .sel(sel), .test_en(test_en),
        .hi1(hi1), .hi1_b(hi1_b), .part1(part1), .part1_b(part1_b), .load1(load1), .load1_b(load1_b),
        .hi2(hi2), .hi2_b(hi2_b), .part2(part2), .part2_b(part2_b), .load2(load2), .load2_b(load2_b),
        .hi(hi), .hi_b(hi_b), .part(part), .part_b(part_b), .c(c),
        .en0(en0), .en1(en1), .en2(en2), .bufen(bufen),
        .rhi(rhi), .rhi_b(rhi_b), .rpart(rpart), .rpart_b(rpart_b)
    );

    // Reference decode as a truth table
    // Index {test_en, sel, mode, mid}, entry {hi, hi_b, part, part_b, en0, en1, en2, bufen,
    // rhi, rhi_b, rpart, rpart_b}
    function automatic logic [11:0] reference(input logic test_en, input logic [1:0] sel,
                                              input logic mode, input logic mid);
        case ({test_en, sel, mode, mid})
            5'b0_00_0_0:  return 12'b01_01_000_0_01_01;
            5'b0_00_0_1:  return 12'b01_10_000_0_01_01;
            5'b0_00_1_0:  return 12'b10_10_000_0_01_01;
            5'b0_00_1_1:  return 12'b10_10_000_0_01_01;
            5'b0_01_0_0:  return 12'b01_01_000_0_01_01;
            5'b0_01_0_1:  return 12'b01_10_000_0_01_01;
            5'b0_01_1_0:  return 12'b10_10_000_0_01_01;
            5'b0_01_1_1:  return 12'b10_10_000_0_01_01;
            5'b0_10_0_0:  return 12'b01_01_000_0_01_01;
            5'b0_10_0_1:  return 12'b01_10_000_0_01_01;
            5'b0_10_1_0:  return 12'b10_10_000_0_01_01;
            5'b0_10_1_1:  return 12'b10_10_000_0_01_01;
            5'b0_11_0_0:  return 12'b01_01_000_0_01_01;
            5'b0_11_0_1:  return 12'b01_10_000_0_01_01;
            5'b0_11_1_0:  return 12'b10_10_000_0_01_01;
            5'b0_11_1_1:  return 12'b10_10_000_0_01_01;
            5'b1_00_0_0:  return 12'b01_01_100_1_01_01;
            5'b1_00_0_1:  return 12'b01_10_100_1_01_10;
            5'b1_00_1_0:  return 12'b10_10_100_1_10_10;
            5'b1_00_1_1:  return 12'b10_10_100_1_10_10;
            5'b1_01_0_0:  return 12'b01_01_010_1_01_01;
            5'b1_01_0_1:  return 12'b01_10_010_1_01_10;
            5'b1_01_1_0:  return 12'b10_10_010_1_10_10;
            5'b1_01_1_1:  return 12'b10_10_010_1_10_10;
            5'b1_10_0_0:  return 12'b01_01_001_1_01_01;
            5'b1_10_0_1:  return 12'b01_10_001_1_01_10;
            5'b1_10_1_0:  return 12'b10_10_001_1_10_10;
            5'b1_10_1_1:  return 12'b10_10_001_1_10_10;
            5'b1_11_0_0:  return 12'b01_01_000_1_01_01;
            5'b1_11_0_1:  return 12'b01_10_000_1_01_10;
            5'b1_11_1_0:  return 12'b10_10_000_1_10_10;
            5'b1_11_1_1:  return 12'b10_10_000_1_10_10;
            default:      return 12'bxxxx_xxxx_xxxx;
        endcase
    endfunction

    // The two biquads' copies and the taps' lines each check against the table's mode lines,
    // and each biquad's load lines against its hi and hi_b
    function automatic logic [27:0] expected(input logic [11:0] entry, input logic [3:0] code);
        return {entry[11:8], entry[11:10], entry[11:8], entry[11:10], entry[11:8], entry[7:0], code};
    endfunction

    // Output groups: biquad 1, biquad 2, taps, enables, bufen, reference tap, c
    function automatic string fields(input logic [27:0] pins);
        return $sformatf("%b_%b_%b_%b_%b_%b_%b", pins[27:22], pins[21:16], pins[15:12], pins[11:9],
                         pins[8], pins[7:4], pins[3:0]);
    endfunction

    logic [27:0] got, want;
    int vectors = 0;
    int mismatches = 0;
    int checks = 0;
    int unknown = 0;

    task automatic check_known(input string when);
        got = {hi1, hi1_b, part1, part1_b, load1, load1_b, hi2, hi2_b, part2, part2_b, load2, load2_b,
               hi, hi_b, part, part_b, en0, en1, en2, bufen, rhi, rhi_b, rpart, rpart_b, c};
        checks++;
        for (int bit_index = 0; bit_index < 28; bit_index++)
            if ($isunknown(got[bit_index])) unknown++;
        if ($isunknown(got))
            $display("unknown %s: %s", when, fields(got));
    endtask

    initial begin
        // Power-up: the pins stay x until the chip's digital logic leaves reset with every
        // configuration bit low, which is low mode, code 0 and the test path off
        #5;
        {mode, mid, code, sel, test_en} = '0;
        #1;
        check_known("after reset");

        for (int vector = 0; vector < 512; vector++) begin
            {test_en, sel, mode, mid, code} = vector[8:0];
            #1;
            check_known($sformatf("at test_en=%b sel=%b mode=%b mid=%b code=%b",
                                  test_en, sel, mode, mid, code));

            // Compare with !== so that an x or z output counts as a mismatch too
            want = expected(reference(test_en, sel, mode, mid), code);
            vectors++;
            if (got !== want) begin
                mismatches++;
                $display("mismatch test_en=%b sel=%b mode=%b mid=%b code=%b: got %s want %s",
                         test_en, sel, mode, mid, code, fields(got), fields(want));
            end
        end

        $display("reset_done checks=%0d unknown=%0d", checks, unknown);
        $display("decode_done vectors=%0d mismatches=%0d", vectors, mismatches);
        $finish;
    end

endmodule
