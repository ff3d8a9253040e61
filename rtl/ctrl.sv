// Mode and trim register that the CPU writes to drive the filter's select and trim pins.
`timescale 1ns / 1ps

module ctrl (
    input  logic       clk,
    input  logic       rst_n,    // release comes through the SoC's reset synchroniser
    input  logic       wr_en,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic [2:0] sel,
    output logic [3:0] trim
);

    localparam logic [2:0] MODE_IDLE = 3'b000;
    localparam logic [3:0] TRIM_NOMINAL = 4'd8;

    logic [2:0] mode;
    logic [3:0] code;
    logic       error;
    logic       legal;

    // 101 and 110 name no filter function
    assign legal = wdata[2:0] != 3'b101 && wdata[2:0] != 3'b110;

    // REGISTER
    // Mode and trim load together, so every pin moves on the one edge after the strobe.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode  <= MODE_IDLE;
            code  <= TRIM_NOMINAL;
            error <= 1'b0;
        end else if (wr_en) begin
            if (legal) begin
                mode <= wdata[2:0];
                code <= wdata[7:4];
            end
            error <= !legal;
        end
    end

    // OUTPUTS
    // The pins are the flip-flops themselves, with no decode that could glitch.
    assign sel   = mode;
    assign trim  = code;
    assign rdata = {code, error, mode};

endmodule
