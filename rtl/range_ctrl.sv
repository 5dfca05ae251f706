// ----------------------------------------------------------------------------
// range_ctrl.sv : make-before-break range sequencer
// ----------------------------------------------------------------------------

module range_ctrl #(
    parameter int SETTLE_CYCLES = 30
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic RANGE,
    output logic FHI,
    output logic FLO,
    output logic SHI,
    output logic SLO,
    output logic READY
);

    typedef enum logic [2:0] {
        CLOSE  = 3'd0,
        SENSE  = 3'd1,
        OPEN   = 3'd2,
        SETTLE = 3'd3,
        DONE   = 3'd4
    } phase_t;

    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

    logic                  range_meta;
    logic                  range_sync;
    logic                  target;
    phase_t                phase;
    logic [COUNT_BITS-1:0] count;

    // RANGE synchroniser
    // range_meta can go metastable when RANGE moves near an edge, so it
    // feeds range_sync and nothing else; the SDC leaves its input untimed.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
        end else begin
            range_meta <= RANGE;
            range_sync <= range_meta;
        end
    end

    // Sequence
    // Any change of the synchronised request restarts at CLOSE, which only
    // closes switches, so one force switch stays closed through a restart.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            target <= 1'b0;
            phase  <= SETTLE;
            count  <= '0;
            FHI    <= 1'b0;
            FLO    <= 1'b1;
            SHI    <= 1'b0;
            SLO    <= 1'b1;
        end else if (range_sync != target) begin
            target <= range_sync;
            phase  <= CLOSE;
        end else begin
            case (phase)
                CLOSE: begin
                    if (target) FHI <= 1'b1;
                    else        FLO <= 1'b1;
                    phase <= SENSE;
                end
                SENSE: begin
                    SHI   <= target;
                    SLO   <= !target;
                    phase <= OPEN;
                end
                OPEN: begin
                    if (target) FLO <= 1'b0;
                    else        FHI <= 1'b0;
                    count <= '0;
                    phase <= SETTLE;
                end
                SETTLE: begin
                    // READY follows DONE one edge later, so it rises exactly
                    // SETTLE_CYCLES edges after the opening
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 2)) begin
                        phase <= DONE;
                    end
                    count <= count + 1'b1;
                end
                default: phase <= DONE;
            endcase
        end
    end

    // READY
    // READY reads range_sync and the sequence alone, so it falls at the
    // restart, one edge after a change reaches range_sync.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            READY <= 1'b0;
        end else begin
            READY <= phase == DONE && range_sync == target;
        end
    end

endmodule
