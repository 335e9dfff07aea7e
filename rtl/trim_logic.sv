`timescale 1ns / 1ps

module trim_logic #(
    parameter int WAIT_CYCLES = 8,
    parameter int OFF_CYCLES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sel,
    input  logic       cmp,
    input  logic       en,
    input  logic [4:0] code_in,
    input  logic       load,
    output logic [4:0] code,
    output logic       done,
    output logic       pass,
    output logic       run
);

    // A trial lasts two edges longer than the settling wait. The comparator
    // evaluates on one rising edge and cmp_sampled takes its result on the next.
    localparam int TRIAL_CYCLES = WAIT_CYCLES + 2;
    localparam int COUNT_BITS = $clog2(TRIAL_CYCLES);
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(TRIAL_CYCLES - 1);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        CONFIRM
    } state_t;

    state_t                state;
    logic                  core;
    logic [2:0]            bit_index;
    logic [COUNT_BITS-1:0] count;
    logic                  cmp_sampled;
    logic                  no_margin;
    logic                  quiet;

    logic [1:0][4:0] core_code;
    logic [1:0]      core_done;
    logic [1:0]      core_pass;

    logic       trial_end;
    logic [4:0] bit_mask;
    logic [4:0] kept_code;

    // comparator sample
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cmp_sampled <= 1'b0;
        else cmp_sampled <= cmp;
    end

    // core off at the start of each trial
    // Every trial then reads a start from off at its own code, not the swing
    // left by the trial before, and the comparison falls
    // TRIAL_CYCLES - OFF_CYCLES - 2 periods after the core's enable. The code
    // is applied while the core is off, so the bias path settles for
    // TRIAL_CYCLES - 2 periods. OFF_CYCLES must stay below WAIT_CYCLES.
    // A search trial also turns its core off on the edge where cmp_sampled
    // takes the comparison, since nothing reads the core after it; the
    // confirmation keeps the core on, so it runs on at the held code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet <= 1'b0;
        end else begin
            if (state == IDLE) quiet <= start;
            else if (trial_end) quiet <= state == SEARCH;
            else if (state == SEARCH && count == LAST_COUNT - 1'b1) quiet <= 1'b1;
            else quiet <= quiet && count < COUNT_BITS'(OFF_CYCLES - 1);
        end
    end

    assign run = en && !quiet;

    // trial decision
    always_comb begin
        trial_end = count == LAST_COUNT;
        bit_mask  = 5'b00001 << bit_index;
        kept_code = cmp_sampled ? core_code[core] & ~bit_mask : core_code[core];
    end

    // search and tester load
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            core      <= 1'b0;
            bit_index <= 3'd0;
            count     <= '0;
            // mid-scale, so the bias path already sits at the first trial's code when a
            // search starts; its mirror takes over 100 ns to come up from code 0
            core_code <= {2{5'b10000}};
            core_done <= '0;
            core_pass <= '0;
            no_margin <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    count <= '0;
                    if (start) begin
                        core            <= sel;
                        bit_index       <= 3'd4;
                        core_code[sel]  <= 5'b10000;
                        core_done[sel]  <= 1'b0;
                        core_pass[sel]  <= 1'b0;
                        state           <= SEARCH;
                    end else if (load) begin
                        core_code[sel] <= code_in;
                        core_done[sel] <= 1'b0;
                        core_pass[sel] <= 1'b0;
                    end
                end

                SEARCH: begin
                    if (!trial_end) begin
                        count <= count + 1'b1;
                    end else begin
                        count <= '0;
                        if (bit_index != 3'd0) begin
                            core_code[core] <= kept_code | (bit_mask >> 1);
                            bit_index       <= bit_index - 1'b1;
                        end else begin
                            // The held code is one above the lowest that cleared, so that the
                            // confirmation and later start-ups clear with a code of margin. A
                            // search that ends on 30 or 31 has no code above it to spare, so
                            // that part fails.
                            core_code[core] <= kept_code >= 5'd29 ? 5'd31 : kept_code + 5'd2;
                            no_margin       <= kept_code >= 5'd30;
                            state           <= CONFIRM;
                        end
                    end
                end

                CONFIRM: begin
                    if (!trial_end) begin
                        count <= count + 1'b1;
                    end else begin
                        count           <= '0;
                        core_pass[core] <= cmp_sampled && !no_margin;
                        core_done[core] <= 1'b1;
                        state           <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // selected core
    assign code = core_code[sel];
    assign done = core_done[sel];
    assign pass = core_pass[sel];

endmodule
