// ---------------------------------------------------------------------------
// cla8_tb.v  Exhaustive testbench of the cla8 adder
// ---------------------------------------------------------------------------
`timescale 1ns/1ps
module cla8_tb #(
    parameter WIDTH   = 8,
    parameter LATENCY = 3
);
    localparam        PAIRS  = 1 << (2 * WIDTH);
    localparam        FILL   = LATENCY + 2;
    localparam        EDGES  = PAIRS + FILL;
    localparam        SPARE  = 16;
    localparam        SHOWN  = 100;
    localparam [63:0] GOLDEN = 64'h9E3779B97F4A7C15;
    localparam [63:0] STEP   = (GOLDEN >> (64 - 2 * WIDTH)) | 64'd1;

    reg              CLK;
    reg  [WIDTH-1:0] A;
    reg  [WIDTH-1:0] B;
    wire [WIDTH-1:0] S;
    wire             CO;
    wire [WIDTH:0]   result = {CO, S};

    cla8 dut (.CLK(CLK), .A(A), .B(B), .S(S), .CO(CO));

    real          period;
    real          settle_pct;
    real          edge_ns;
    real          latest_ns;
    integer       edges;
    integer       checked;
    integer       wrong;
    integer       second;
    integer       late;
    integer       ticks;
    integer       bit_index;
    reg           watching;
    reg [WIDTH:0] last_result;
    reg [WIDTH:0] moved;

    // Operand pair of a pair index. The index is multiplied by an odd
    // constant modulo the pair count, so every pair comes exactly once and
    // both operands change in most bits from one cycle to the next.
    function [2*WIDTH-1:0] pair_of(input integer index);
        reg [63:0] mixed;
        begin
            mixed   = (index * STEP) & (PAIRS - 1);
            pair_of = {mixed[2*WIDTH-1:WIDTH], mixed[WIDTH-1:0] ^ mixed[2*WIDTH-1:WIDTH]};
        end
    endfunction

    // ---------------------------------------------------------------------------
    // Settings and clock
    // ---------------------------------------------------------------------------
    // settle_pct bounds the time from a rising edge to an output move. At
    // 100 (the default) only the edge values and the single move are
    // judged, because output delay belongs to static timing. Zero-delay runs
    // set 50, so a result register on the falling edge fails.
    initial begin
        CLK         = 1'b0;
        A           = {WIDTH{1'b0}};
        B           = {WIDTH{1'b0}};
        edge_ns     = 0.0;
        latest_ns   = 0.0;
        edges       = 0;
        checked     = 0;
        wrong       = 0;
        second      = 0;
        late        = 0;
        ticks       = 0;
        watching    = 1'b0;
        last_result = {(WIDTH+1){1'b0}};
        moved       = {(WIDTH+1){1'b0}};
        if (!$value$plusargs("period_ns=%f", period))
            period = 1.0;
        if (!$value$plusargs("settle_pct=%f", settle_pct))
            settle_pct = 100.0;

        // first rising edge one period in
        #(period / 2.0);
        forever begin
            #(period / 2.0) CLK = 1'b1;
            #(period / 2.0) CLK = 1'b0;
        end
    end

    // ---------------------------------------------------------------------------
    // Stimulus and result check
    // ---------------------------------------------------------------------------
    // The pair driven after edge N is latched at edge N + 1 + LATENCY and
    // read here at edge N + 2 + LATENCY, before that edge acts.
    initial begin : stimulus
        reg [2*WIDTH-1:0] pair;
        reg [WIDTH:0]     expected;

        #0;
        while (edges < EDGES && wrong + second + late < SHOWN) begin
            @(posedge CLK);
            edges    = edges + 1;
            edge_ns  = $realtime;
            moved    = {(WIDTH+1){1'b0}};
            watching = edges >= FILL;

            // result of the pair driven FILL edges ago
            if (edges > FILL) begin
                pair     = pair_of(edges - FILL - 1);
                expected = pair[WIDTH-1:0] + pair[2*WIDTH-1:WIDTH];
                checked  = checked + 1;
                if (result !== expected) begin
                    wrong = wrong + 1;
                    $display("FAIL sum A=%0d B=%0d expected CO=%b S=%0d got CO=%b S=%0d at %0.3f ns",
                             pair[WIDTH-1:0], pair[2*WIDTH-1:WIDTH], expected[WIDTH],
                             expected[WIDTH-1:0], CO, S, $realtime);
                end
            end

            // next pair
            if (edges <= PAIRS) begin
                #(0.2 * period);
                pair = pair_of(edges - 1);
                A    = pair[WIDTH-1:0];
                B    = pair[2*WIDTH-1:WIDTH];
            end
        end

        if (edges < EDGES)
            $display("stopped after %0d failures", SHOWN);
        $display("pairs checked %0d", checked);
        $display("latency %0d cycles", LATENCY);
        $display("latest output move %0.3f ns after an edge", latest_ns);
        $display("FIGURE cycles %0d", edges);
        $display("wrong sums %0d, second moves %0d, late moves %0d", wrong, second, late);
        if (checked == PAIRS && wrong == 0 && second == 0 && late == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish(0);
    end

    // ---------------------------------------------------------------------------
    // Output moves
    // ---------------------------------------------------------------------------
    // Every output bit moves at most once between two rising edges. The
    // 1 ps allowance covers the rounding of the edge times.
    always @(result) begin
        if (watching)
            for (bit_index = 0; bit_index <= WIDTH; bit_index = bit_index + 1)
                if (result[bit_index] !== last_result[bit_index]) begin
                    if (moved[bit_index]) begin
                        second = second + 1;
                        $display("FAIL move bit %0d moved again %0.3f ns after the edge at %0.3f ns",
                                 bit_index, $realtime - edge_ns, edge_ns);
                    end
                    moved[bit_index] = 1'b1;

                    if ($realtime - edge_ns > latest_ns)
                        latest_ns = $realtime - edge_ns;
                    if (settle_pct < 100.0 && $realtime - edge_ns > settle_pct / 100.0 * period - 0.001) begin
                        late = late + 1;
                        $display("FAIL move bit %0d moved %0.3f ns after the edge at %0.3f ns",
                                 bit_index, $realtime - edge_ns, edge_ns);
                    end
                end
        last_result = result;
    end

    // watchdog
    always @(posedge CLK) begin
        ticks = ticks + 1;
        if (ticks > EDGES + SPARE) begin
            $display("watchdog: %0d edges without an end", ticks);
            $display("BENCH FAIL");
            $finish(0);
        end
    end
endmodule
