// Wake-up sequencer and offset search of the mazlit receiver.

`timescale 1ns / 1ps

module rx_ctrl #(
    parameter int WAKE_CYCLES   = 50,
    parameter int SETTLE_CYCLES = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       gain_lo, // low gain asked for the next burst
    input  logic       dec,     // 1 when outp > outn
    output logic       on,
    output logic       cal,
    output logic       fast,
    output logic       lo,      // low gain for the whole burst
    output logic       strobe,
    output logic [5:0] dac,
    output logic       ready
);

    localparam int LONGEST = (WAKE_CYCLES > SETTLE_CYCLES) ? WAKE_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    typedef enum logic [1:0] {WAKE, SETTLE, SEARCH, DONE} phase_t;

    // CLOCK GATE
    // Gate with en because the clock may run in power-down, where switching flops draw about 20 uA.
    // An AND is used rather than a latch-based gate, whose internal clock inverter would still
    // toggle. en rising while clk is high gives a short first pulse, which can clock the first
    // synchroniser flop as its reset releases, so the wake-up may start one cycle early. The
    // second flop resolves that flop, and every flop past the synchroniser is still in reset.
    logic clk_gated;
    assign clk_gated = clk & en;

    // ENABLE SYNCHRONISER
    // gain_lo has one flop here and lo is its second. The edge at which sync[0] first takes a 1
    // can come as the reset releases, and the gain flop may miss it and keep its reset value
    // while the wake-up starts anyway. lo therefore takes the sample of the following edge.
    logic       reset_n;
    logic [1:0] sync;
    logic       gain_sample;
    logic       run_n;

    assign reset_n = rst_n & en;

    always_ff @(posedge clk_gated or negedge reset_n) begin
        if (!reset_n) begin
            sync        <= 2'b00;
            gain_sample <= 1'b0;
        end else begin
            sync        <= {sync[0], 1'b1};
            gain_sample <= gain_lo;
        end
    end

    assign run_n = sync[1];

    // SEQUENCER AND SAR
    phase_t                phase;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            bit_index;

    always_ff @(posedge clk_gated or negedge run_n) begin
        if (!run_n) begin
            phase     <= WAKE;
            count     <= '0;
            bit_index <= 3'd5;
            on        <= 1'b0;
            cal       <= 1'b0;
            fast      <= 1'b1;
            lo        <= 1'b0;
            strobe    <= 1'b0;
            dac       <= 6'd32;
            ready     <= 1'b0;
        end else begin
            case (phase)
                // The gain is taken once, with on, because the code found by the search
                // holds only for the gain it was found at.
                WAKE: begin
                    on  <= 1'b1;
                    cal <= 1'b1;
                    if (count == '0) lo <= gain_sample;
                    if (count == COUNT_BITS'(WAKE_CYCLES)) begin
                        phase <= SETTLE;
                        fast  <= 1'b0;
                        count <= COUNT_BITS'(1);
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == COUNT_BITS'(SETTLE_CYCLES)) begin
                        phase     <= SEARCH;
                        bit_index <= 3'd5;
                        dac       <= 6'b100000;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Each bit takes two cycles: the trial code settles for one, then the
                // strobe is high for one, and dec is taken at the edge that drops it.
                SEARCH: begin
                    if (!strobe) begin
                        strobe <= 1'b1;
                    end else begin
                        strobe <= 1'b0;
                        if (dec) dac[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            phase <= DONE;
                            cal   <= 1'b0;
                            ready <= 1'b1;
                        end else begin
                            bit_index             <= bit_index - 1'b1;
                            dac[bit_index - 1'b1] <= 1'b1;
                        end
                    end
                end

                DONE: ;
            endcase
        end
    end

endmodule
