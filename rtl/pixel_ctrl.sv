// Pixel timing controller

`timescale 1ns / 1ns

module pixel_ctrl #(
    // IDLE is 3 us because a CTIA that railed in the last frame needs up to 1.6 us at ss_cold to reset.
    parameter int IDLE_CYCLES      = 12,
    // CDS falls ten cycles after RST, once the loop has moved the frozen reset charge onto Cint.
    parameter int SETTLE_CYCLES    = 10,
    parameter int CHECK_CYCLES     = 64,
    parameter int TRANSFER_LEAD    = 8,
    parameter int RESET_CYCLES     = 4,
    parameter int INTEGRATE_CYCLES = 192,
    parameter int ROWS             = 8,
    parameter int SLOT_CYCLES      = 12
) (
    input  logic            CLK,
    input  logic            RST_N,
    input  logic            FORCE_CTIA,
    input  logic            FORCE_SFD,
    output logic            RST,
    output logic            SMP,
    output logic            CDS,
    output logic            CMP,
    output logic            LRN,
    output logic            FSFD,
    output logic            INT,
    output logic            XFER,
    output logic [ROWS-1:0] SEL,
    output logic            PRE,
    output logic            SH
);

    function automatic int larger(int first, int second);
        return first > second ? first : second;
    endfunction

    localparam int CHECK_LENGTH       = SETTLE_CYCLES + CHECK_CYCLES + 1;
    localparam int INTEGRATION_LENGTH = 1 + RESET_CYCLES + SETTLE_CYCLES + INTEGRATE_CYCLES;
    localparam int LONGEST_STATE      = larger(larger(IDLE_CYCLES, CHECK_LENGTH), larger(INTEGRATION_LENGTH, SLOT_CYCLES));
    localparam int COUNT_WIDTH        = $clog2(LONGEST_STATE);
    localparam int ROW_WIDTH          = ROWS > 1 ? $clog2(ROWS) : 1;

    localparam logic [COUNT_WIDTH-1:0] IDLE_LAST        = COUNT_WIDTH'(IDLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] CHECK_START      = COUNT_WIDTH'(SETTLE_CYCLES);
    localparam logic [COUNT_WIDTH-1:0] TRANSFER_START   = COUNT_WIDTH'(SETTLE_CYCLES + CHECK_CYCLES - TRANSFER_LEAD);
    localparam logic [COUNT_WIDTH-1:0] SAMPLE_OPEN      = COUNT_WIDTH'(SETTLE_CYCLES + CHECK_CYCLES);
    localparam logic [COUNT_WIDTH-1:0] CHECK_LAST       = COUNT_WIDTH'(CHECK_LENGTH - 1);
    localparam logic [COUNT_WIDTH-1:0] RESET_END        = COUNT_WIDTH'(RESET_CYCLES);
    localparam logic [COUNT_WIDTH-1:0] WINDOW_START     = COUNT_WIDTH'(1 + RESET_CYCLES + SETTLE_CYCLES);
    localparam logic [COUNT_WIDTH-1:0] INTEGRATION_LAST = COUNT_WIDTH'(INTEGRATION_LENGTH - 1);
    localparam logic [COUNT_WIDTH-1:0] SLOT_LAST        = COUNT_WIDTH'(SLOT_CYCLES - 1);
    localparam logic [ROW_WIDTH-1:0]   ROW_LAST         = ROW_WIDTH'(ROWS - 1);

    typedef enum logic [1:0] {
        IDLE,
        LEVEL_CHK,
        INTEGRATION,
        READ
    } state_t;

    state_t                 state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [ROW_WIDTH-1:0]   row, row_next;
    logic                   force_ctia, force_ctia_next;
    logic                   force_sfd, force_sfd_next;

    logic                   rst_next, smp_next, cds_next, cmp_next, lrn_next, fsfd_next, int_next, xfer_next;
    logic [ROWS-1:0]        sel_next;
    logic                   pre_next, sh_next;

    // Step the sequence
    always_comb begin
        state_next      = state;
        count_next      = count + 1'b1;
        row_next        = row;
        force_ctia_next = force_ctia;
        force_sfd_next  = force_sfd;

        case (state)
            IDLE:
                if (count == IDLE_LAST) begin
                    state_next = LEVEL_CHK;
                    count_next = '0;
                end

            LEVEL_CHK:
                if (count == CHECK_LAST) begin
                    state_next = INTEGRATION;
                    count_next = '0;
                end

            INTEGRATION:
                if (count == INTEGRATION_LAST) begin
                    state_next = READ;
                    count_next = '0;
                    row_next   = '0;
                end

            READ:
                if (count == SLOT_LAST) begin
                    count_next = '0;
                    if (row == ROW_LAST) begin
                        state_next      = IDLE;
                        row_next        = '0;
                        force_ctia_next = FORCE_CTIA;
                        force_sfd_next  = FORCE_SFD;
                    end else begin
                        row_next = row + 1'b1;
                    end
                end

            default: ;
        endcase
    end

    // Decode the outputs of the next cycle
    // SMP keeps the sampling caps on OUTC in IDLE, in the level check and from the mid-frame reset through INT
    // falling, so they narrow the noise that CDS and INT freeze and hold the loop's phase margin with S1 open.
    // Reconnecting them just before INT falls would kick INN while DET still hangs on it. They come off only for the strobe and
    // while the rows are read, so that each read settles fast. The mid-frame reset waits one cycle for the
    // strobe, because the CTIA in reset without the sampling caps has too little phase margin.
    // XFER moves the start sample onto Cint before SMP freezes the level check, and again in the read.
    always_comb begin
        rst_next  = 1'b0;
        smp_next  = 1'b0;
        cds_next  = 1'b0;
        cmp_next  = 1'b0;
        lrn_next  = ~force_ctia_next;
        fsfd_next = force_sfd_next;
        int_next  = 1'b1;
        xfer_next = 1'b0;
        sel_next  = '0;
        pre_next  = 1'b0;
        sh_next   = 1'b0;

        case (state_next)
            IDLE: begin
                rst_next = 1'b1;
                smp_next = 1'b1;
                cds_next = 1'b1;
                lrn_next = 1'b0;
            end

            LEVEL_CHK: begin
                smp_next  = count_next != SAMPLE_OPEN;
                cds_next  = count_next < CHECK_START;
                xfer_next = count_next >= TRANSFER_START;
            end

            INTEGRATION: begin
                cmp_next = count_next == '0;
                rst_next = count_next != '0 && count_next <= RESET_END;
                cds_next = count_next != '0 && count_next < WINDOW_START;
                smp_next = count_next != '0;
            end

            READ: begin
                int_next           = 1'b0;
                smp_next           = row_next == '0 && count_next == '0;
                xfer_next          = row_next != '0 || count_next != '0;
                pre_next           = count_next == '0;
                sel_next[row_next] = count_next != '0;
                sh_next            = count_next != '0 && count_next != SLOT_LAST;
            end

            default: ;
        endcase
    end

    // Register the sequence and the outputs
    // Reset parks the sequence in the last read cycle, so the first edge after release starts a whole
    // frame at IDLE cycle 0 and samples the force pins exactly as every later frame does.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state      <= READ;
            count      <= SLOT_LAST;
            row        <= ROW_LAST;
            force_ctia <= 1'b0;
            force_sfd  <= 1'b0;
            RST        <= 1'b1;
            SMP        <= 1'b1;
            CDS        <= 1'b1;
            CMP        <= 1'b0;
            LRN        <= 1'b0;
            FSFD       <= 1'b0;
            INT        <= 1'b1;
            XFER       <= 1'b0;
            SEL        <= '0;
            PRE        <= 1'b0;
            SH         <= 1'b0;
        end else begin
            state      <= state_next;
            count      <= count_next;
            row        <= row_next;
            force_ctia <= force_ctia_next;
            force_sfd  <= force_sfd_next;
            RST        <= rst_next;
            SMP        <= smp_next;
            CDS        <= cds_next;
            CMP        <= cmp_next;
            LRN        <= lrn_next;
            FSFD       <= fsfd_next;
            INT        <= int_next;
            XFER       <= xfer_next;
            SEL        <= sel_next;
            PRE        <= pre_next;
            SH         <= sh_next;
        end
    end

endmodule
