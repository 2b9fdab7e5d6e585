// Pixel controller for d_cosim

`timescale 1ns / 1ns

module pixel_ctrl_cosim #(
    parameter int CLOCK_HALF_NS = 125
) (
    input  logic [2:0]  inputs,
    output logic [17:0] outputs
);

    logic CLK, RST_N, FORCE_CTIA, FORCE_SFD;
    logic RST, SMP, CDS, CMP, LRN, FSFD, INT, XFER, PRE, SH;
    logic [7:0] SEL;

    // Run the 4 MHz clock inside the co-simulation
    // The clock never reaches the analog lines, and an analog clock would cost the transient four breakpoints
    // a cycle, so only the controller's outputs cross into ngspice.
    initial CLK = 1'b0;
    always #(CLOCK_HALF_NS) CLK = ~CLK;

    // Split and pack the vectors
    // The Icarus shim maps the first pin of a d_cosim vector to the most significant bit, so each
    // concatenation below lists the pins in the order of the instance line.
    assign {RST_N, FORCE_CTIA, FORCE_SFD} = inputs;
    assign outputs = {RST, SMP, CDS, CMP, LRN, FSFD, INT, XFER, SEL, PRE, SH};

    pixel_ctrl controller (
        .CLK        (CLK),
        .RST_N      (RST_N),
        .FORCE_CTIA (FORCE_CTIA),
        .FORCE_SFD  (FORCE_SFD),
        .RST        (RST),
        .SMP        (SMP),
        .CDS        (CDS),
        .CMP        (CMP),
        .LRN        (LRN),
        .FSFD       (FSFD),
        .INT        (INT),
        .XFER       (XFER),
        .SEL        (SEL),
        .PRE        (PRE),
        .SH         (SH)
    );

endmodule
