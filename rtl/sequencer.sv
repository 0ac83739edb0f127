// Jujra loopback sequencer

module sequencer (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [7:0] hold_count,
    output logic [3:0] lb_step,
    output logic       strobe,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, HOLD, DONE} state_t;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] enable_sync;
    logic       enable;
    state_t     state;
    logic [1:0] step;
    logic [7:0] count;
    logic [7:0] last;

    // Release reset on a clock edge; assert it at once
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise test_en
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) enable_sync <= '0;
        else        enable_sync <= {enable_sync[0], test_en};

    assign enable = enable_sync[1];

    // Hold length less one: 0 means 256, and 1 is taken as 2 so that strobe falls between steps
    always_comb
        case (hold_count)
            8'd0:    last = 8'd255;
            8'd1:    last = 8'd1;
            default: last = hold_count - 8'd1;
        endcase

    // Step through the four holds, counting down each one
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            step  <= '0;
            count <= '0;
        end else if (!enable) begin
            state <= IDLE;
            step  <= '0;
            count <= '0;
        end else
            case (state)
                IDLE: begin
                    state <= HOLD;
                    step  <= '0;
                    count <= last;
                end
                HOLD:
                    if (count != 8'd0)
                        count <= count - 8'd1;
                    else if (step == 2'd3)
                        state <= DONE;
                    else begin
                        step  <= step + 2'd1;
                        count <= last;
                    end
                default: ;
            endcase

    // Decode the outputs
    always_comb begin
        lb_step = '0;
        if (state == HOLD)
            lb_step[step] = 1'b1;
    end

    assign strobe = (state == HOLD) && (count == 8'd0);
    assign done   = (state == DONE);

endmodule
