// bits leaving a switched domain, clamped by their own sleep or by one enable
module isolation (
    input  wire [3:0] data,
    input  wire [3:0] sleep,
    input  wire       enable,
    output wire [3:0] held_low,
    output wire [3:0] held_high,
    output wire [1:0] passed,
    output wire [1:0] passed_n,
    output wire [1:0] data_n
);
    // clamped while asleep
    assign held_low = data & ~sleep;
    assign held_high = data | sleep;

    // passed while enabled, held high inverted
    assign passed = data[1:0] & {2{enable}};
    assign passed_n = ~(data[3:2] & {2{enable}});

    assign data_n = ~data[1:0];
endmodule
