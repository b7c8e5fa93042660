// ==============================================================================
// decoder_reference.sv    Reference thermometer lines for the decoder bench
// ==============================================================================

package decoder_reference;

    localparam int LINES = 15;

    // A mask of all ones shifted up by the code leaves the code's count of
    // low lines set, which is the thermometer without a compare per line.
    function automatic logic [LINES-1:0] therm_of(logic [3:0] code, logic en);
        if (en === 1'b1) begin
            return ~({LINES{1'b1}} << code);
        end
        return '0;
    endfunction

endpackage
