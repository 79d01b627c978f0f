module corner_parameters;
    defparam model_stretch_tb.model.I1 = 1.617190400e-05;
    defparam model_stretch_tb.model.G1 = 1.073666667e-09;
    defparam model_stretch_tb.model.C1 = 1.366831302e-12;
    defparam model_stretch_tb.model.LEAK1 = 8.836556520e-12;
    defparam model_stretch_tb.model.C2 = 1.064928933e-11;
    defparam model_stretch_tb.model.G2 = 3.239296667e-09;
    defparam model_stretch_tb.model.OFFSET = -5.000000000e-06;
    defparam model_stretch_tb.model.OFFSET_SLOPE = 0.000000000e+00;
    defparam model_stretch_tb.model.CMP_DELAY = 2.322000000e+00;
    defparam model_stretch_tb.model.I2_BIT0 = 8.047924950e-09;
    defparam model_stretch_tb.model.I2_BIT1 = 1.603545487e-08;
    defparam model_stretch_tb.model.I2_BIT2 = 3.199329444e-08;
    defparam model_stretch_tb.model.I2_BIT3 = 6.381391431e-08;
    defparam model_stretch_tb.model.I2_BIT4 = 1.271830143e-07;
    defparam model_stretch_tb.model.I2_BIT5 = 2.533061009e-07;
    defparam model_stretch_tb.model.EVENT_DELAY = 4.626300000e-01;
endmodule
