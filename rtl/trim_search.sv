// Power-up search for the output divider's five-bit trim code.
`timescale 1ns/1ps

module trim_search #(
    parameter int SETTLE_CYCLES = 96  // 9.6 us, covers the comparator's wake-up at enable
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       compare_high,
    output logic [4:0] code,
    output logic       compare_enable,
    output logic       done
);

    localparam int COUNT_WIDTH = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(SETTLE_CYCLES - 1);

    logic [1:0]             reset_sync;
    logic                   search_rst_n;
    logic [1:0]             compare_sync;
    logic                   above_target;
    logic [4:0]             trial;          // one-hot, the bit under test
    logic [COUNT_WIDTH-1:0] settle_count;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign search_rst_n = reset_sync[1];

    // COMPARATOR SYNCHRONISER
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n)
            compare_sync <= 2'b00;
        else
            compare_sync <= {compare_sync[0], compare_high};
    end

    assign above_target = compare_sync[1];

    // SEARCH
    // Successive approximation from the MSB takes five decisions and a fixed 5 x SETTLE_CYCLES
    // clocks (48 us at 10 MHz), where a step search from code 16 could need 16 steps. Each
    // decision sees its full settled step, and the short fixed time keeps the transistor-level
    // run in ngspice short. For a monotonic divider it ends on the largest code whose VOUT is not
    // above target. The two synchroniser cycles are part of the settling wait.
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            code           <= 5'b10000;
            trial          <= 5'b10000;
            settle_count   <= '0;
            compare_enable <= 1'b0;
            done           <= 1'b0;
        end else if (!done) begin
            compare_enable <= 1'b1;

            if (settle_count != LAST_COUNT) begin
                settle_count <= settle_count + 1'b1;
            end else begin
                settle_count <= '0;
                trial        <= trial >> 1;
                code         <= (above_target ? (code & ~trial) : code) | (trial >> 1);

                if (trial[0]) begin
                    compare_enable <= 1'b0;
                    done           <= 1'b1;
                end
            end
        end
    end

endmodule
