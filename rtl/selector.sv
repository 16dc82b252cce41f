module selector (
    input  logic        clks,
    input  logic        rst,
    input  logic [15:0] t,
    output logic [15:0] sel,
    output logic        wlev,
    output logic        wcar,
    output logic [4:0]  code,
    output logic        chop,
    output logic        chop_next
);

    function automatic logic [4:0] ones(input logic [15:0] word);
        ones = 5'd0;
        for (int i = 0; i < 16; i++)
            ones = ones + {4'd0, word[i]};
    endfunction

    function automatic logic [31:0] shifted(input logic [15:0] word, input logic [15:0] amount);
        shifted = 32'd0;
        for (int j = 0; j < 16; j++)
            shifted = shifted | ({32{amount[j]}} & (({16'd0, word} << j) | ~(32'hffffffff << j)));
    endfunction

    function automatic logic [7:0] half(input logic [15:0] word, input int parity);
        for (int u = 0; u < 8; u++)
            half[u] = word[2*u+parity];
    endfunction

    function automatic logic [7:0] rotated(input logic [7:0] word, input logic [7:0] pointer);
        rotated = 8'd0;
        for (int p = 0; p < 8; p++)
            rotated = rotated | ({8{pointer[p]}} & ((word << p) | (word >> (8 - p))));
    endfunction

    function automatic logic [15:0] interleaved(input logic [7:0] even, input logic [7:0] odd);
        for (int u = 0; u < 8; u++)
            interleaved[2*u+:2] = {odd[u], even[u]};
    endfunction

    logic [15:0] accumulator;
    logic [7:0]  even_pointer;
    logic [7:0]  odd_pointer;

    // chop sign
    // The quantizer swaps to chop_next in phase 2, after its comparators have decided, so the
    // sign of the next decision is known a cycle ahead. chop is the sign of the decision that this
    // edge samples, and the XOR undoes it with that sign.
    logic [14:0] sign;
    logic [15:0] decision;

    assign chop      = sign[14];
    assign chop_next = sign[13];
    assign decision  = t ^ {16{chop}};

    // bubble correction
    // A three-input majority removes every isolated bubble and keeps a clean code as it is.
    // The corrected level feeds both the count and the shifter, so code and charge agree.
    logic [17:0] padded;
    logic [15:0] level;

    assign padded = {1'b0, decision, 1'b1};
    assign level  = (padded[15:0] & padded[16:1]) | (padded[16:1] & padded[17:2])
                  | (padded[15:0] & padded[17:2]);

    // barrel shifter
    // The sum is the thermometer of a + count over 32 bits, so bits 8 to 23 hold
    // units 0 to 15 of a + v, and the bits on either side wrap past unit 15 or unit 0.
    logic [15:0] shift;
    logic [31:0] sum;

    assign shift = {accumulator[14:0], 1'b1} & ~accumulator;
    assign sum   = shifted(level, shift);

    // carry and wrap
    logic        carry_up;
    logic        carry_down;
    logic [15:0] next_accumulator;

    assign carry_up         = sum[23];
    assign carry_down       = ~sum[7];
    assign next_accumulator = carry_up   ? {8'd0, sum[31:24]}
                            : carry_down ? {sum[7:0], 8'hff}
                            : sum[23:8];

    // partitioned rotation
    // The even half takes the even bits of the new thermometer, ceil(a/2) units, and the
    // odd half the odd bits, floor(a/2) units. Each half selects the run of its count
    // that starts at its own pointer, modulo 8.
    logic [7:0] even_select;
    logic [7:0] odd_select;

    assign even_select = rotated(half(next_accumulator, 0), even_pointer);
    assign odd_select  = rotated(half(next_accumulator, 1), odd_pointer);

    // next pointers
    // The pointer moves by the count modulo 8, to the unit above the end of the run, found
    // as a 1-0 step of the rotated word. An empty or full half has no step and keeps it.
    logic [7:0] even_step;
    logic [7:0] odd_step;

    assign even_step = {even_select[6:0], even_select[7]} & ~even_select;
    assign odd_step  = {odd_select[6:0], odd_select[7]} & ~odd_select;

    // registers
    always_ff @(posedge clks)
        if (rst) begin
            accumulator  <= 16'd0;
            even_pointer <= 8'd1;
            odd_pointer  <= 8'd1;
            sel          <= 16'd0;
            wcar         <= 1'b0;
            code         <= 5'd0;
            sign         <= 15'd1;
        end else begin
            accumulator <= next_accumulator;
            if (|even_step)
                even_pointer <= even_step;
            if (|odd_step)
                odd_pointer <= odd_step;
            sel  <= interleaved(even_select, odd_select);
            wcar <= carry_up | carry_down;
            code <= ones(level);
            sign <= {sign[13:0], sign[14] ^ sign[13]};
        end

    assign wlev = accumulator[7];

endmodule
