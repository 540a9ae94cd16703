// Reset test of nf_ctrl: no output may be x or z once its inputs are known
`timescale 1ns/1ps

module nf_ctrl_reset_tb;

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

    int checks = 0;
    int unknown = 0;

    task automatic check_known(input string when);
        logic [11:0] outputs;
        outputs = {hi, hi_b, en0, en1, en2, bufen, rhi, rhi_b, c};
        checks++;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown++;
        if ($isunknown(outputs))
            $display("unknown %s: {hi hi_b en0 en1 en2 bufen rhi rhi_b c} = %b", when, outputs);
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
        end

        $display("reset_done checks=%0d unknown=%0d", checks, unknown);
        $finish;
    end

endmodule
