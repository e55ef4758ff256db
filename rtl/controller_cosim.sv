// vlnggen sorts ports on its own, so d_cosim sees one vector each way.
// Element 0 of a d_cosim port list is the vector's msb.
module controller_cosim (
    input  logic [10:0] inputs,
    output logic [3:0] outputs
);

  controller core (
      .clk    (inputs[10]),
      .rst_n  (inputs[9]),
      .test_en(inputs[8]),
      .start  (inputs[7]),
      .ready  (inputs[6]),
      .delay  (inputs[5:1]),
      .dout   (inputs[0]),
      .inject (outputs[3]),
      .done   (outputs[2]),
      .sout   (outputs[1]),
      .strobe (outputs[0])
  );

endmodule
