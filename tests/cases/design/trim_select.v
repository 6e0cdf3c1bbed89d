// Offset trim select of a sensor front end: a user's design for the path study.
module trim_select (
    input  [2:0] code,
    input        en,
    input        hold,
    output       trim,
    output       ready
);
    assign trim = en ? ^code : hold;
    assign ready = ~(en & hold);
endmodule
