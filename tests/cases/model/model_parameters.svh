// a model bench's parameter file, cut down for the tests
`define TSURU_MODEL_PARAMETERS #(   .T_CLOCK_NS(0.29),   .T_PRECHARGE_NS(0.4),   .VDD(1.8),   .N_SVT(384) )
