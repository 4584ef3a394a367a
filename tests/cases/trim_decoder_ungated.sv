// Trim decoder with ungated taps
module trim_decoder (
    input  logic        en,
    input  logic [4:0]  icpt,
    input  logic [3:0]  slope,
    output logic [31:0] tap,
    output logic [3:0]  sl,
    output logic        pd
);

    // The tap follows the code whatever en is, so unknown codes give unknown taps while disabled
    assign tap = 32'd1 << icpt;
    assign sl = slope & {4{en}};
    assign pd = ~en;

endmodule
