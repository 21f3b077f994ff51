`timescale 1ns/1ns

// Test sequencer of the sampler. A rising TEST parks the switches in hold (PARK) at a rising
// clk edge, closes the test mux (TCON) one cycle later, opens it after count cycles (0 means 256)
// and releases PARK one cycle after that. TEST must be seen low while idle before the next
// readout starts.
// PD clears the sequence and stops the clock, so a readout cut by PD ends for good.
module rhs_test_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test,
    input  logic [7:0] count,
    output logic       park,
    output logic       tcon
);

    typedef enum logic [1:0] {
        IDLE,
        LEAD,
        READ,
        TAIL
    } state_t;

    logic       clear_request_n;
    logic [1:0] clear_sync;
    logic       clear_n;
    logic       clock_enable;
    logic       gated_clk;
    logic [1:0] test_sync;
    logic       armed;
    state_t     state;
    logic [7:0] remaining;

    // reset synchronizer
    // PD and rst_n assert the clear at once and release it two clk edges later. These two flops
    // and the clock gate stay on the free-running clk.
    assign clear_request_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge clear_request_n) begin
        if (!clear_request_n) clear_sync <= 2'b00;
        else                  clear_sync <= {clear_sync[0], 1'b1};
    end

    assign clear_n = clear_sync[1];

    // clock gate
    always_latch begin
        if (!clk) clock_enable = clear_n;
    end

    assign gated_clk = clk & clock_enable;

    // test synchronizer
    // Cleared to ones, so the flush after a clear does not look like TEST low.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) test_sync <= 2'b11;
        else          test_sync <= {test_sync[0], test};
    end

    // sequence
    // armed is cleared by reset and PD, so TEST held high across either starts nothing.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            armed     <= 1'b0;
            state     <= IDLE;
            remaining <= 8'd0;
            park      <= 1'b0;
            tcon      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (!test_sync[1]) begin
                        armed <= 1'b1;
                    end else if (armed) begin
                        armed <= 1'b0;
                        park  <= 1'b1;
                        state <= LEAD;
                    end
                end

                LEAD: begin
                    tcon      <= 1'b1;
                    remaining <= count - 8'd1;
                    state     <= READ;
                end

                READ: begin
                    if (remaining == 8'd0) begin
                        tcon  <= 1'b0;
                        state <= TAIL;
                    end else begin
                        remaining <= remaining - 8'd1;
                    end
                end

                TAIL: begin
                    park  <= 1'b0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
