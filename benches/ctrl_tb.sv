// Self-checking testbench of the ctrl register bank.
`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 20.0;         // 50 MHz bus clock
    localparam real BUS_DELAY = 2.0;       // inputs change this long after an edge

    logic       clk = 1'b0;
    logic       rst_n;
    logic       wr_en = 1'b0;
    logic [7:0] wdata = 8'h00;
    logic [7:0] rdata;
    logic [2:0] sel;
    logic [3:0] trim;

    ctrl dut (.clk, .rst_n, .wr_en, .wdata, .rdata, .sel, .trim);

`ifdef WITH_MODEL
    // FILTER
    localparam real VMID = 1.65;
    localparam real STEP = 0.2;         // input step above vmid, volts
    localparam real SETTLE = 40000.0;   // nine envelope time constants at the lowest f0, ns

    real vin = VMID;
    real vmid = VMID;
    real vdd = 3.3;
    real vout;

    cicbiquad_model filter (.sel, .trim, .vin, .vmid, .vdd, .vout);
`endif

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int seed = 17;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %t: %s", $realtime, message);
    endtask

    // REFERENCE
    logic [2:0] mode_expected;
    logic [3:0] code_expected;
    logic       error_expected;

    function automatic logic is_mode(input logic [2:0] mode);
        case (mode)
            3'b000, 3'b001, 3'b010, 3'b100, 3'b011, 3'b111: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_expected  <= 3'b000;
            code_expected  <= 4'd8;
            error_expected <= 1'b0;
        end else if (wr_en) begin
            if (is_mode(wdata[2:0])) begin
                mode_expected <= wdata[2:0];
                code_expected <= wdata[7:4];
            end
            error_expected <= !is_mode(wdata[2:0]);
        end
    end

    task automatic compare(input string where);
        checks++;
        if (sel !== mode_expected || trim !== code_expected
                || rdata !== {code_expected, error_expected, mode_expected})
            fail($sformatf("%s: sel %b trim %b rdata %b, expected %b %b %b", where, sel, trim, rdata,
                           mode_expected, code_expected, {code_expected, error_expected, mode_expected}));
    endtask

    // Every edge is compared before the inputs move again.
    always @(posedge clk) begin
        #(BUS_DELAY / 2);
        if (rst_n === 1'b1 || rst_n === 1'b0) compare("edge");
    end

    // EDGE MONITOR
    // A pin or ERR may move only at an edge that saw the strobe, or when reset is asserted.
    realtime    edge_time = -1.0;
    logic       edge_strobe = 1'b0;
    realtime    reset_time = -1.0;
    realtime    changed_at [7];
    logic [6:0] pins_before = 'x;
    wire  [6:0] pins = {trim, sel};

    always @(posedge clk) begin
        edge_time = $realtime;
        edge_strobe = wr_en === 1'b1 && rst_n === 1'b1;
    end

    always @(negedge rst_n) reset_time = $realtime;

    always @(pins or rdata[3]) begin
        if ($realtime != reset_time && !($realtime == edge_time && edge_strobe))
            fail($sformatf("pins %b ERR %b moved away from a strobe edge", pins, rdata[3]));
        for (int i = 0; i < 7; i++)
            if (pins[i] !== pins_before[i]) changed_at[i] = $realtime;
        pins_before = pins;
    end

    // BUS
    realtime strobe_edge;

    task automatic idle(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #BUS_DELAY wdata = $random(seed);
        end
    endtask

    task automatic write(input logic [7:0] data);
        @(posedge clk);
        #BUS_DELAY;
        wr_en = 1'b1;
        wdata = data;
        @(posedge clk);
        strobe_edge = $realtime;
        #BUS_DELAY;
        wr_en = 1'b0;
        wdata = $random(seed);
    endtask

    task automatic expect_state(input logic [2:0] mode, input logic [3:0] code, input logic error,
                                input string where);
        checks++;
        if (sel !== mode || trim !== code || rdata !== {code, error, mode})
            fail($sformatf("%s: sel %b trim %b rdata %b, expected %b %b %b", where, sel, trim, rdata,
                           mode, code, {code, error, mode}));
    endtask

    // Reset is released just after an edge, as the SoC's synchroniser does.
    task automatic release_reset;
        @(posedge clk);
        #BUS_DELAY rst_n = 1'b1;
    endtask

`ifdef WITH_MODEL
    task automatic expect_output(input real target, input real tolerance, input string where);
        checks++;
        // Written so that a NaN fails.
        if (!(vout - target <= tolerance && target - vout <= tolerance))
            fail($sformatf("%s: vout %.4f V, expected %.4f V", where, vout, target));
    endtask

    logic [3:0] codes [3] = '{4'd0, 4'd8, 4'd15};
    real half_times [3];
    real overshoots [3];
    real half_time, overshoot;

    // Low-pass step at one code, from rest at vmid: time to half the step and the overshoot.
    task automatic lowpass_step(input logic [3:0] code, output real time_to_half, output real overshoot_ratio);
        realtime start;
        real peak;
        vin = VMID;
        write({code, 4'b0001});
        #SETTLE;
        vin = VMID + STEP;
        start = $realtime;
        while (vout < VMID + STEP / 2 && $realtime - start < SETTLE) #1;
        time_to_half = $realtime - start;
        peak = vout;
        while ($realtime - start < SETTLE) begin
            #10;
            if (vout > peak) peak = vout;
        end
        overshoot_ratio = (peak - VMID - STEP) / STEP;
        expect_output(VMID + STEP, 0.001, $sformatf("low-pass step settled at code %0d", code));
    endtask
`endif

    // SEQUENCE
    logic [2:0] modes [6] = '{3'b000, 3'b001, 3'b010, 3'b100, 3'b011, 3'b111};
    logic [7:0] burst [8] = '{8'h31, 8'hf2, 8'h04, 8'h95, 8'h63, 8'h0f, 8'h26, 8'ha7};

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset values
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1 expect_state(3'b000, 4'd8, 1'b0, "reset before any clock");
        idle(3);
        expect_state(3'b000, 4'd8, 1'b0, "reset with the clock running");
        release_reset();
        idle(4);
        expect_state(3'b000, 4'd8, 1'b0, "reset released");

        // every mode at every code, ERR written as 1 and read back 0
        foreach (modes[m])
            for (int code = 0; code < 16; code++) begin
                write({code[3:0], code[0], modes[m]});
                expect_state(modes[m], code[3:0], 1'b0, $sformatf("mode %b code %0d", modes[m], code));
            end

        // every pin flips on the strobe edge
        write(8'h80);
        write(8'h77);
        expect_state(3'b111, 4'd7, 1'b0, "all pins set");
        for (int i = 0; i < 7; i++) begin
            checks++;
            if (changed_at[i] != strobe_edge)
                fail($sformatf("pin %0d moved at %0t, strobe edge at %0t", i, changed_at[i], strobe_edge));
        end
        write(8'h80);
        expect_state(3'b000, 4'd8, 1'b0, "all pins cleared");
        for (int i = 0; i < 7; i++) begin
            checks++;
            if (changed_at[i] != strobe_edge)
                fail($sformatf("pin %0d moved at %0t, strobe edge at %0t", i, changed_at[i], strobe_edge));
        end

        // rejected writes
        write(8'h51);
        write(8'hc5);
        expect_state(3'b001, 4'd5, 1'b1, "101 rejected");
        idle(5);
        expect_state(3'b001, 4'd5, 1'b1, "ERR held");
        write(8'h36);
        expect_state(3'b001, 4'd5, 1'b1, "110 rejected");
        write(8'h92);
        expect_state(3'b010, 4'd9, 1'b0, "ERR cleared by a write");
        write(8'hfe);
        expect_state(3'b010, 4'd9, 1'b1, "110 with ERR written");
        @(posedge clk);
        #5 rst_n = 1'b0;
        #1 expect_state(3'b000, 4'd8, 1'b0, "ERR cleared by reset");
        release_reset();

        // back-to-back strobes
        @(posedge clk);
        #BUS_DELAY wr_en = 1'b1;
        foreach (burst[i]) begin
            wdata = burst[i];
            @(posedge clk);
            #BUS_DELAY;
        end
        wr_en = 1'b0;
        expect_state(3'b111, 4'd10, 1'b0, "last of a burst");

        // reset during operation
        write(8'hf7);
        @(posedge clk);
        #7 rst_n = 1'b0;
        #0.5 expect_state(3'b000, 4'd8, 1'b0, "reset mid-cycle");
        write(8'h31);
        expect_state(3'b000, 4'd8, 1'b0, "write during reset");
        @(posedge clk);
        #BUS_DELAY;
        wr_en = 1'b1;
        wdata = 8'h42;
        rst_n = 1'b1;
        @(posedge clk);
        #BUS_DELAY wr_en = 1'b0;
        expect_state(3'b010, 4'd4, 1'b0, "write on the first edge out of reset");

        // random traffic against the reference
        repeat (2000) begin
            @(posedge clk);
            #BUS_DELAY;
            wr_en = ($random(seed) & 3) == 0;
            wdata = $random(seed);
        end
        wr_en = 1'b0;
        idle(2);

`ifdef WITH_MODEL
        // filter at idle, low-pass and band-pass
        @(posedge clk);
        #5 rst_n = 1'b0;
        release_reset();
        vin = VMID + STEP;
        #SETTLE;
        expect_output(VMID, 0.001, "idle holds vmid");
        write(8'h81);
        #SETTLE;
        expect_output(VMID + STEP, 0.001, "low-pass passes the step");
        write(8'h84);
        #SETTLE;
        expect_output(VMID, 0.001, "band-pass returns to vmid");

        // trim moves f0 alone
        foreach (codes[i]) begin
            lowpass_step(codes[i], half_time, overshoot);
            half_times[i] = half_time;
            overshoots[i] = overshoot;
        end
        checks++;
        if (!(half_times[0] < 0.9 * half_times[1] && half_times[1] < 0.9 * half_times[2]))
            fail($sformatf("half-step times %.0f, %.0f, %.0f ns at codes 0, 8, 15 do not rise with the code",
                           half_times[0], half_times[1], half_times[2]));
        foreach (codes[i]) begin
            checks++;
            if (!(overshoots[i] - overshoots[1] <= 0.005 && overshoots[1] - overshoots[i] <= 0.005))
                fail($sformatf("overshoot %.4f at code %0d against %.4f at code 8",
                               overshoots[i], codes[i], overshoots[1]));
        end
        $display("half-step times %.0f, %.0f, %.0f ns, overshoot %.4f, %.4f, %.4f at codes 0, 8, 15",
                 half_times[0], half_times[1], half_times[2], overshoots[0], overshoots[1], overshoots[2]);
`endif

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
