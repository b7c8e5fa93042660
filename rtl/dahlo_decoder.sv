// ==============================================================================
// dahlo_decoder.sv    Band code to thermometer lines and complements
// ==============================================================================

module dahlo_decoder (
    input  logic [3:0]  code,
    input  logic        en,
    output logic [14:0] therm,
    output logic [14:0] therm_b
);

    // ------------------------------------------------------------------------------
    // Thermometer lines
    // ------------------------------------------------------------------------------

    always_comb begin
        for (int line = 0; line < 15; line++) begin
            therm[line] = en && (code > 4'(line));
        end
    end

    // ------------------------------------------------------------------------------
    // Complements
    // ------------------------------------------------------------------------------

    assign therm_b = ~therm;

endmodule
