// The mapped netlist of small_block, cell for cell the instances of ours.txt

module small_block(a, b, c, y, z, high);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  output high;
  wire high;
  wire \adder.n1 ;
  wire \adder.n2 ;
  dovik__inv_1 \adder.u1  (
    .A(a),
    .Y(\adder.n1 )
  );
  dovik__nand2_1 \adder.u2  (
    .A(\adder.n1 ),
    .B(b),
    .Y(\adder.n2 )
  );
  dovik__aoi21_1 \adder.u3  (
    .A1(\adder.n2 ),
    .A2(b),
    .B1(c),
    .Y(y)
  );
  dovik__inv_1 extra_inv (
    .A(c),
    .Y(z)
  );
  dovik__tie_1 high_dovik__tie_1_HI (
    .HI(high),
    .LO()
  );
endmodule
