module tdc_control;
endmodule
