// ARONA trim search
`timescale 1ns/1ps

module arona_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cal_done,
    output logic       az,
    output logic       test,
    output logic       latch
);

    localparam int unsigned SETTLE_CYCLES = 16;

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        DONE
    } state_t;

    typedef enum logic [1:0] {
        AUTOZERO,
        RELEASE,
        CONNECT,
        DECIDE
    } phase_t;

    logic       gate_enable;
    logic       gated_clk;
    logic [1:0] enable_sync;
    logic       enabled;
    state_t     state;
    phase_t     phase;
    logic [3:0] settle_count;
    logic [4:0] current_bit;

    // Gate the clock once the search is done
    // The latch is transparent while clk is low, so gated_clk never glitches.
    always_latch begin
        if (!clk)
            gate_enable = !cal_done;
    end

    assign gated_clk = clk & gate_enable;

    // Synchronise the enable
    // The synchroniser runs on gated_clk like the search, because a flop on clk
    // would update one delta ahead of gated_clk in simulation and race it.
    always_ff @(posedge gated_clk or negedge en) begin
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign enabled = enable_sync[1];

    // Run the search
    // Every register keeps its reset value while enabled is low, so the
    // asynchronous release of en near a clock edge cannot disturb it.
    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            state        <= SETTLE;
            phase        <= AUTOZERO;
            settle_count <= '0;
            current_bit  <= 5'b10000;
            code         <= 5'b10000;
            cal_done     <= 1'b0;
            az           <= 1'b0;
            test         <= 1'b0;
            latch        <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (enabled) begin
                        settle_count <= settle_count + 4'd1;
                        if (settle_count == 4'(SETTLE_CYCLES - 1)) begin
                            state <= SEARCH;
                            phase <= AUTOZERO;
                            az    <= 1'b1;
                        end
                    end
                end

                SEARCH: begin
                    case (phase)
                        AUTOZERO: begin
                            phase <= RELEASE;
                            az    <= 1'b0;
                        end

                        RELEASE: begin
                            phase <= CONNECT;
                            test  <= 1'b1;
                        end

                        CONNECT: begin
                            phase <= DECIDE;
                            latch <= 1'b1;
                        end

                        DECIDE: begin
                            test  <= 1'b0;
                            latch <= 1'b0;
                            if (current_bit[0]) begin
                                code     <= cmp ? code : code & ~current_bit;
                                state    <= DONE;
                                cal_done <= 1'b1;
                            end else begin
                                code        <= (cmp ? code : code & ~current_bit) | (current_bit >> 1);
                                current_bit <= current_bit >> 1;
                                phase       <= AUTOZERO;
                                az          <= 1'b1;
                            end
                        end
                    endcase
                end

                default: ;
            endcase
        end
    end

endmodule
