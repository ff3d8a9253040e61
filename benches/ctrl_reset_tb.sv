// Reset test of ctrl, counting output bits that are ever unknown.
`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD = 20.0;

    logic       clk;
    logic       rst_n;
    logic       wr_en;
    logic [7:0] wdata;
    logic [7:0] rdata;
    logic [2:0] sel;
    logic [3:0] trim;

    ctrl dut (.clk, .rst_n, .wr_en, .wdata, .rdata, .sel, .trim);

    wire [14:0] outputs = {rdata, trim, sel};
    logic [14:0] unknown = '0;
    int samples = 0;

    task automatic sample(input string phase);
        samples++;
        for (int i = 0; i < 15; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!unknown[i]) $display("unknown %s: output bit %0d at %t", phase, i, $realtime);
                unknown[i] = 1'b1;
            end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset alone known
        clk = 1'bx;
        wr_en = 1'bx;
        wdata = 'x;
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        repeat (10) #10 sample("in reset");

        // quiet inputs, clock running
        wr_en = 1'b0;
        wdata = '0;
        clk = 1'b0;
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #1 sample("in reset with the clock");
            #(PERIOD / 2 - 1) clk = 1'b0;
        end

        // release just after an edge
        #(PERIOD / 2) clk = 1'b1;
        #2 rst_n = 1'b1;
        #(PERIOD / 2 - 2) clk = 1'b0;
        repeat (20) begin
            #(PERIOD / 2) clk = 1'b1;
            #1 sample("after release");
            #(PERIOD / 2 - 1) clk = 1'b0;
        end

        $display("samples = %0d", samples);
        $display("reset_unknown = %0d", $countones(unknown));
        $finish;
    end

endmodule
