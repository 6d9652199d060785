// Reset test of nt_search: every input unknown until reset, then every output bit must be known
`timescale 1ns / 1ps

module tb_reset;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic osc = 1'bx;
    logic [5:0] code;
    logic done;
    logic found;

    nt_search dut (.clk(clk), .rst_n(rst_n), .start(start), .osc(osc), .code(code), .done(done), .found(found));

    integer checked = 0;
    integer unknowns = 0;

    task automatic check_outputs(input string when);
        logic [7:0] outputs;
        outputs = {code, done, found};
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index = bit_index + 1) begin
            checked = checked + 1;
            if ($isunknown(outputs[bit_index])) begin
                unknowns = unknowns + 1;
                $display("reset: output bit %0d of {code, done, found} unknown %s", bit_index, when);
            end
        end
    endtask

    initial begin
        #100;
        rst_n = 1'b0;
        #100;
        check_outputs("in reset with every other input unknown");

        // clock running, osc still unknown
        start = 1'b0;
        repeat (4) begin
            #15.625 clk = 1'b0;
            #15.625 clk = 1'b1;
        end
        rst_n = 1'b1;
        repeat (16) begin
            #15.625 clk = 1'b0;
            #15.625 clk = 1'b1;
        end
        check_outputs("after reset with osc unknown");

        $display("reset_checked = %0d", checked);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
