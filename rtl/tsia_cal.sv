// ============================================================================
// tsia_cal.sv : power-up offset calibration SAR for the tsia channel
// ============================================================================
`timescale 1ns / 1ps

module tsia_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_q,
    output logic       cal,
    output logic       strobe,
    output logic       half,
    output logic [5:0] trim,
    output logic       done
);

    localparam int          WAIT_CYCLES = 32;
    localparam logic  [5:0] MID_CODE    = 6'b100000;

    logic [5:0] wait_count;
    logic [5:0] trial;

    // The comparator output is ignored until the wait has ended, because the
    // bias and the loops are still settling and cmp_q is meaningless then.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            trial      <= MID_CODE;
            trim       <= MID_CODE;
            cal        <= 1'b1;
            half       <= 1'b1;
            strobe     <= 1'b0;
            done       <= 1'b0;
        end else if (wait_count != WAIT_CYCLES[5:0]) begin
            wait_count <= wait_count + 6'd1;
        end else if (!done) begin
            if (!strobe) begin
                strobe <= 1'b1;
            end else begin
                // decide the trial bit, then offer the next one
                strobe <= 1'b0;
                trim   <= (trim & ~trial) | (cmp_q ? trial : 6'b0) | (trial >> 1);
                trial  <= trial >> 1;
                if (trial[0]) begin
                    done <= 1'b1;
                    half <= 1'b0;
                    cal  <= 1'b0;
                end
            end
        end
    end

endmodule
