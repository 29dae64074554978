`timescale 1ns / 1ps

module ishex_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    output logic [1:0] state,
    output logic       el,
    output logic       sh,
    output logic       fs,
    output logic       tp
);

    typedef enum logic [2:0] {
        SHORTED  = 3'd0,
        POSITIVE = 3'd1,
        NEGATIVE = 3'd2,
        ENTRY    = 3'd3,
        NORMAL   = 3'd4
    } phase_t;

    localparam logic [5:0] SHORTED_LAST = 6'd63;
    localparam logic [5:0] FS_CLOSED_CYCLES = 6'd32;
    localparam logic [5:0] STEP_LAST = 6'd31;
    localparam logic [5:0] ENTRY_LAST = 6'd17;

    // reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // test request
    logic [2:0] request_sync;
    logic       request_rise;
    logic       pending;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            request_sync <= 3'b000;
        else
            request_sync <= {request_sync[1:0], test_en};

    assign request_rise = request_sync[1] & ~request_sync[2];

    // phase and cycle count
    // a request is cleared only when the positive step starts, so one that arrives
    // in the shorted state joins the run already under way
    phase_t     phase, phase_next;
    logic [5:0] count, count_next;
    logic       consume;

    always_comb begin
        phase_next = phase;
        count_next = count + 6'd1;
        consume = 1'b0;
        case (phase)
            SHORTED:
                if (count == SHORTED_LAST) begin
                    count_next = '0;
                    if (pending) begin
                        phase_next = POSITIVE;
                        consume = 1'b1;
                    end else begin
                        phase_next = ENTRY;
                    end
                end
            POSITIVE:
                if (count == STEP_LAST) begin
                    phase_next = NEGATIVE;
                    count_next = '0;
                end
            NEGATIVE:
                if (count == STEP_LAST) begin
                    phase_next = ENTRY;
                    count_next = '0;
                end
            ENTRY:
                if (count == ENTRY_LAST) begin
                    phase_next = NORMAL;
                    count_next = '0;
                end
            default: begin
                count_next = '0;
                if (pending)
                    phase_next = SHORTED;
            end
        endcase
    end

    // registered controls
    // plate-moving edges fall in separate cycles while fs is closed. into the shorted
    // state fs closes, then el opens and sh closes a cycle apart. into normal operation
    // fs closes, then sh opens and el closes a cycle apart, and fs opens 16 cycles after
    // el with the pin reading 3 from that cycle. only tp moves with fs open, on the steps.
    logic [1:0] state_next;
    logic       el_next, sh_next, fs_next, tp_next;

    always_comb begin
        state_next = state;
        el_next = 1'b0;
        sh_next = 1'b1;
        fs_next = 1'b0;
        tp_next = 1'b0;
        case (phase_next)
            SHORTED: begin
                state_next = 2'd0;
                el_next = el & (count_next == 0);
                sh_next = sh | (count_next >= 2);
                fs_next = count_next < FS_CLOSED_CYCLES;
            end
            POSITIVE: begin
                state_next = 2'd1;
                tp_next = 1'b1;
            end
            NEGATIVE:
                state_next = 2'd2;
            ENTRY: begin
                el_next = count_next >= 2;
                sh_next = sh & (count_next == 0);
                fs_next = 1'b1;
            end
            default: begin
                state_next = 2'd3;
                el_next = 1'b1;
                sh_next = 1'b0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase <= SHORTED;
            count <= '0;
            pending <= 1'b0;
            state <= 2'd0;
            el <= 1'b0;
            sh <= 1'b1;
            fs <= 1'b1;
            tp <= 1'b0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            pending <= request_rise | (pending & ~consume);
            state <= state_next;
            el <= el_next;
            sh <= sh_next;
            fs <= fs_next;
            tp <= tp_next;
        end

endmodule
