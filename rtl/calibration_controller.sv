// Calibration controller
`timescale 1ns / 1ps

module calibration_controller (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       cal,
    output logic       rst,
    output logic [5:0] trim_p,
    output logic [5:0] trim_n,
    output logic       ready
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    // Step counter values
    // The counter leaves zero on the third rising edge after en rises, so step n
    // is held from edge n + 2. Edge 16 starts the first trial and edge 97 raises ready.
    localparam int BIT_CLOCKS  = 8;
    localparam int FIRST_TRIAL = 14;
    localparam int FINAL_RESET = FIRST_TRIAL + 6 * BIT_CLOCKS;
    localparam int RELEASE     = FINAL_RESET + 1;
    localparam int READY       = RELEASE + 32;

    logic [1:0] en_sync;
    logic       running;
    logic [6:0] step;
    logic [6:0] next_step;
    logic       boundary;
    logic [5:0] trial;

    // Synchronise the rise of en
    // A low en clears every register at once, without a clock edge. Its rise goes
    // through two flops, and these two clocks count towards the settle time. Every
    // other register holds its cleared value until running rises, so its release
    // from en has no recovery or removal timing to meet.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};
    end

    assign running = en_sync[1];

    // Advance and hold at ready
    always_comb begin
        if (running && step != READY[6:0])
            next_step = step + 7'd1;
        else
            next_step = step;
    end

    // Decode the first clock of each trial and of the final reset
    // rst is also held from en low through the settle time, so each OTA output rests
    // at its virtual ground instead of a rail while the loop is open.
    assign boundary = next_step >= FIRST_TRIAL[6:0] && next_step <= FINAL_RESET[6:0]
                      && next_step[2:0] == FIRST_TRIAL[2:0];

    // Sequence and search
    // The comparators are sampled only here, on the rising edge that ends clock 8 of
    // a trial, straight into the bit under decision. No other register reads that bit
    // before the next edge, so a flop made metastable by a late comparator edge has
    // a full clock to settle, while rst holds the OTA output.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            step   <= '0;
            trial  <= '0;
            cal    <= 1'b1;
            rst    <= 1'b1;
            trim_p <= MID_SCALE;
            trim_n <= MID_SCALE;
            ready  <= 1'b0;
        end else begin
            step  <= next_step;
            cal   <= next_step < RELEASE[6:0];
            rst   <= boundary || next_step < FIRST_TRIAL[6:0];
            ready <= next_step == READY[6:0];

            if (boundary && next_step == FIRST_TRIAL[6:0]) begin
                // Start from code zero with the MSB on trial
                trial  <= MID_SCALE;
                trim_p <= MID_SCALE;
                trim_n <= MID_SCALE;
            end else if (boundary) begin
                // Clear the bit if the OTA output is above the carrier, then try the next
                trial  <= trial >> 1;
                trim_p <= (trim_p & ~(trial & {6{cmp_p}})) | (trial >> 1);
                trim_n <= (trim_n & ~(trial & {6{cmp_n}})) | (trial >> 1);
            end
        end
    end

endmodule
