// Self-checking bench of nf_ctrl: the reset test, then every input combination against the decode table
`timescale 1ns/1ps

module nf_ctrl_tb;

    logic       mode;
    logic [3:0] code;
    logic [1:0] sel;
    logic       test_en;

    logic       hi, hi_b, en0, en1, en2, bufen, rhi, rhi_b;
    logic [3:0] c;

    nf_ctrl dut (
        .mode(mode), .code(code), .sel(sel), .test_en(test_en),
        .hi(hi), .hi_b(hi_b), .c(c), .en0(en0), .en1(en1), .en2(en2),
        .bufen(bufen), .rhi(rhi), .rhi_b(rhi_b)
    );

    // Reference decode as a truth table
    // Index {test_en, sel, mode}, entry {hi, hi_b, en0, en1, en2, bufen, rhi, rhi_b}
    function automatic logic [7:0] reference(input logic test_en, input logic [1:0] sel,
                                             input logic mode);
        case ({test_en, sel, mode})
            4'b0_00_0: return 8'b01_000_0_01;
            4'b0_00_1: return 8'b10_000_0_01;
            4'b0_01_0: return 8'b01_000_0_01;
            4'b0_01_1: return 8'b10_000_0_01;
            4'b0_10_0: return 8'b01_000_0_01;
            4'b0_10_1: return 8'b10_000_0_01;
            4'b0_11_0: return 8'b01_000_0_01;
            4'b0_11_1: return 8'b10_000_0_01;
            4'b1_00_0: return 8'b01_100_1_01;
            4'b1_00_1: return 8'b10_100_1_10;
            4'b1_01_0: return 8'b01_010_1_01;
            4'b1_01_1: return 8'b10_010_1_10;
            4'b1_10_0: return 8'b01_001_1_01;
            4'b1_10_1: return 8'b10_001_1_10;
            4'b1_11_0: return 8'b01_000_1_01;
            4'b1_11_1: return 8'b10_000_1_10;
            default:   return 8'bxxxx_xxxx;
        endcase
    endfunction

    // Output groups as in the table, then c
    function automatic string fields(input logic [11:0] pins);
        return $sformatf("%b_%b_%b_%b_%b", pins[11:10], pins[9:7], pins[6], pins[5:4], pins[3:0]);
    endfunction

    logic [11:0] got, want;
    int vectors = 0;
    int mismatches = 0;
    int checks = 0;
    int unknown = 0;

    task automatic check_known(input string when);
        got = {hi, hi_b, en0, en1, en2, bufen, rhi, rhi_b, c};
        checks++;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if ($isunknown(got[bit_index])) unknown++;
        if ($isunknown(got))
            $display("unknown %s: {hi hi_b en0 en1 en2 bufen rhi rhi_b c} = %b", when, got);
    endtask

    initial begin
        // Power-up: the pins stay x until the chip's digital logic leaves reset with every
        // configuration bit low, which is low mode, code 0 and the test path off
        #5;
        {mode, code, sel, test_en} = '0;
        #1;
        check_known("after reset");

        for (int vector = 0; vector < 256; vector++) begin
            {test_en, sel, mode, code} = vector[7:0];
            #1;
            check_known($sformatf("at test_en=%b sel=%b mode=%b code=%b", test_en, sel, mode, code));

            // Compare with !== so that an x or z output counts as a mismatch too
            want = {reference(test_en, sel, mode), code};
            vectors++;
            if (got !== want) begin
                mismatches++;
                $display("mismatch test_en=%b sel=%b mode=%b code=%b: got %s want %s",
                         test_en, sel, mode, code, fields(got), fields(want));
            end
        end

        $display("reset_done checks=%0d unknown=%0d", checks, unknown);
        $display("decode_done vectors=%0d mismatches=%0d", vectors, mismatches);
        $finish;
    end

endmodule
