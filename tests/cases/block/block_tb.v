// Every input vector of the mapped dovik_block against its function
`timescale 1ns / 1ps

module block_tb;

    reg  [7:0] a, b;
    reg        cin;
    wire [7:0] sum;
    wire       cout;
    reg  [18:0] inputs;
    wire       inv_y, nand2_y, nor2_y, aoi21_y, oai21_y, nand3_y, nor3_y, inv4_y, buf2_x;
    wire       high, low;

    integer vector, passed, failed, shown;
    reg     right;

    dovik_block block (
        .a(a), .b(b), .cin(cin), .sum(sum), .cout(cout),
        .inv_a(inputs[0]), .inv_y(inv_y),
        .nand2_a(inputs[1]), .nand2_b(inputs[2]), .nand2_y(nand2_y),
        .nor2_a(inputs[3]), .nor2_b(inputs[4]), .nor2_y(nor2_y),
        .aoi21_a1(inputs[5]), .aoi21_a2(inputs[6]), .aoi21_b1(inputs[7]), .aoi21_y(aoi21_y),
        .oai21_a1(inputs[8]), .oai21_a2(inputs[9]), .oai21_b1(inputs[10]), .oai21_y(oai21_y),
        .nand3_a(inputs[11]), .nand3_b(inputs[12]), .nand3_c(inputs[13]), .nand3_y(nand3_y),
        .nor3_a(inputs[14]), .nor3_b(inputs[15]), .nor3_c(inputs[16]), .nor3_y(nor3_y),
        .inv4_a(inputs[17]), .inv4_y(inv4_y),
        .buf2_a(inputs[18]), .buf2_x(buf2_x),
        .high(high), .low(low)
    );

    task count(input ok);
        begin
            if (ok)
                passed = passed + 1;
            else
                failed = failed + 1;
        end
    endtask

    initial begin
        inputs = 0;

        // adder
        passed = 0;
        failed = 0;
        shown = 0;
        for (vector = 0; vector < (1 << 17); vector = vector + 1) begin
            {cin, b, a} = vector;
            #1;
            right = {cout, sum} === {1'b0, a} + b + cin;
            count(right);
            if (!right && shown < 10) begin
                $display("mismatch: a=%0d b=%0d cin=%0d gives %0d", a, b, cin, {cout, sum});
                shown = shown + 1;
            end
        end
        $display("adder: %0d passed, %0d failed", passed, failed);

        // the other cells
        passed = 0;
        failed = 0;
        for (vector = 0; vector < (1 << 19); vector = vector + 1) begin
            inputs = vector;
            #1;
            count(inv_y === ~inputs[0]
                  && nand2_y === ~(inputs[1] & inputs[2])
                  && nor2_y === ~(inputs[3] | inputs[4])
                  && aoi21_y === ~((inputs[5] & inputs[6]) | inputs[7])
                  && oai21_y === ~((inputs[8] | inputs[9]) & inputs[10])
                  && nand3_y === ~(inputs[11] & inputs[12] & inputs[13])
                  && nor3_y === ~(inputs[14] | inputs[15] | inputs[16])
                  && inv4_y === ~inputs[17]
                  && buf2_x === inputs[18]);
        end
        $display("cells: %0d passed, %0d failed", passed, failed);

        // tie levels
        passed = 0;
        failed = 0;
        count(high === 1'b1 && low === 1'b0);
        $display("ties: %0d passed, %0d failed", passed, failed);

        $finish;
    end

endmodule
