// Successive-approximation trim search for the PYRCAL sense resistor.
// Once the analog core raises ready, we wait 128 clocks for VREF and the
// loops to settle, then try trim bits 5 down to 0 for 64 clocks each. A bit
// is set, the replica node settles, the comparator is strobed for two clocks
// and its held decision is read two clocks later; a 1 (current too high)
// keeps the bit. After bit 0 the replica and comparator are switched off,
// and done is raised 64 clocks later, once the output has recovered from the
// replica's switch-off. The code is then held until the next reset.

`timescale 1ns / 1ps

module pyrcal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       rep_en,
    output logic       cmp_en,
    output logic       strobe,
    output logic       done
);

    localparam logic [5:0] RESET_CODE = 6'b100000;
    localparam int WAIT_CYCLES = 128;
    localparam int BIT_CYCLES = 64;
    localparam int STROBE_START = 58;
    localparam int STROBE_END = 60;
    localparam int SAMPLE_AT = 62;
    localparam int RECOVER_CYCLES = 64;

    typedef enum logic [2:0] {IDLE, SETTLE, SEARCH, RECOVER, FINISHED} state_t;

    state_t     state;
    logic [6:0] count;
    logic [2:0] bit_index;
    logic [1:0] ready_sync;
    logic [1:0] cmp_sync;
    logic       decision;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_sync <= 2'b00;
            cmp_sync   <= 2'b00;
        end else begin
            ready_sync <= {ready_sync[0], ready};
            cmp_sync   <= {cmp_sync[0], cmp};
        end
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= 3'd5;
            decision  <= 1'b0;
            trim      <= RESET_CODE;
            rep_en    <= 1'b0;
            cmp_en    <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
        end else if (state != RECOVER && state != FINISHED && !ready_sync[1]) begin
            // A core that drops out during calibration restarts the search.
            state     <= IDLE;
            count     <= '0;
            bit_index <= 3'd5;
            trim      <= RESET_CODE;
            rep_en    <= 1'b0;
            cmp_en    <= 1'b0;
            strobe    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state  <= SETTLE;
                    count  <= '0;
                    rep_en <= 1'b1;
                    cmp_en <= 1'b1;
                end

                SETTLE: begin
                    if (count == 7'(WAIT_CYCLES - 1)) begin
                        state     <= SEARCH;
                        count     <= '0;
                        bit_index <= 3'd5;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                SEARCH: begin
                    if (count == 7'd0)
                        trim[bit_index] <= 1'b1;
                    strobe <= (count >= 7'(STROBE_START - 1)) && (count < 7'(STROBE_END - 1));
                    if (count == 7'(SAMPLE_AT))
                        decision <= cmp_sync[1];

                    if (count == 7'(BIT_CYCLES - 1)) begin
                        trim[bit_index] <= decision;
                        count <= '0;
                        if (bit_index == 3'd0) begin
                            state  <= RECOVER;
                            rep_en <= 1'b0;
                            cmp_en <= 1'b0;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                RECOVER: begin
                    if (count == 7'(RECOVER_CYCLES - 1)) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
