`timescale 1ns / 1ps

module rx_ctrl_reset_case #(
    parameter string   NAME         = "",
    parameter bit      EN_START     = 1'b1,   // en from time zero
    parameter bit      RST_N_START  = 1'b1,   // rst_n from time zero
    parameter bit      GAIN_LO      = 1'b1,   // gain_lo throughout
    parameter realtime RESET_AT     = 0.0,    // rst_n falls, when later than time zero
    parameter realtime RELEASE_AT   = 100.0,  // en and rst_n high from here
    parameter realtime DISABLE_AT   = 1900.0, // en falls
    parameter realtime END_AT       = 2000.0
) (
    input  logic clk,
    output int   unknowns,
    output int   samples
);

    logic       rst_n;
    logic       en;
    logic       gain_lo;
    logic       dec;
    logic       on;
    logic       cal;
    logic       fast;
    logic       lo;
    logic       strobe;
    logic [5:0] dac;
    logic       ready;

    rx_ctrl dut (.*);

    // STIMULUS
    initial begin
        en      = EN_START;
        rst_n   = RST_N_START;
        gain_lo = GAIN_LO;
        dec     = 1'b0;
        if (RESET_AT > 0.0) begin
            #(RESET_AT);
            rst_n = 1'b0;
        end
        #(RELEASE_AT - RESET_AT);
        en    = 1'b1;
        rst_n = 1'b1;
        #(DISABLE_AT - RELEASE_AT);
        en = 1'b0;
    end

    // A known decision that changes from one strobe to the next
    always @(posedge strobe) #2 dec = ~dec;

    // UNKNOWN OUTPUT BITS
    // Bits are tested one at a time because Icarus 13 can return 1 from $isunknown on a
    // concatenation of known values.
    logic [11:0] outputs;
    bit   [11:0] seen;

    assign outputs = {on, cal, fast, lo, strobe, dac, ready};

    function automatic string bit_name(input int index);
        case (index)
            11:      return "on";
            10:      return "cal";
            9:       return "fast";
            8:       return "lo";
            7:       return "strobe";
            0:       return "ready";
            default: return $sformatf("dac[%0d]", index - 1);
        endcase
    endfunction

    function automatic void inspect();
        for (int index = 0; index < 12; index++)
            if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !seen[index]) begin
                seen[index] = 1'b1;
                unknowns++;
                $display("reset: %s: %s is %b at %0.1f ns", NAME, bit_name(index), outputs[index], $realtime);
            end
    endfunction

    initial begin
        unknowns = 0;
        samples  = 0;
        seen     = '0;
    end

    always @(outputs)
        if ($realtime > RESET_AT && $realtime <= END_AT) inspect();

    initial begin
        #(RESET_AT + 0.5);
        while ($realtime <= END_AT) begin
            inspect();
            samples++;
            #1;
        end
    end

endmodule

module rx_ctrl_reset_tb;

    logic clk = 1'b0;

    always #10 clk = ~clk;

    int pulsed_unknowns, pulsed_samples;
    int disabled_unknowns, disabled_samples;
    int held_unknowns, held_samples;

    // Reset instants avoid clock edges, which fall on multiples of 10 ns.
    rx_ctrl_reset_case #(
        .NAME("en high from time zero, rst_n pulsed low"),
        .EN_START(1'b1), .RST_N_START(1'b1), .RESET_AT(35.0), .RELEASE_AT(85.0)
    ) pulsed (.clk(clk), .unknowns(pulsed_unknowns), .samples(pulsed_samples));

    rx_ctrl_reset_case #(
        .NAME("rst_n high, en low from time zero"),
        .EN_START(1'b0), .RST_N_START(1'b1), .GAIN_LO(1'b0), .RESET_AT(0.0), .RELEASE_AT(145.0)
    ) disabled (.clk(clk), .unknowns(disabled_unknowns), .samples(disabled_samples));

    rx_ctrl_reset_case #(
        .NAME("en high, rst_n low from time zero"),
        .EN_START(1'b1), .RST_N_START(1'b0), .RESET_AT(0.0), .RELEASE_AT(45.0)
    ) held (.clk(clk), .unknowns(held_unknowns), .samples(held_samples));

    initial begin
        #2100;
        $display("reset: %0d, %0d and %0d samples", pulsed_samples, disabled_samples, held_samples);
        if (pulsed_samples == 0 || disabled_samples == 0 || held_samples == 0) begin
            $display("fail: a reset case took no sample");
            $fatal(1);
        end
        $display("reset_unknowns = %0d", pulsed_unknowns + disabled_unknowns + held_unknowns);
        $finish;
    end

endmodule
