// Box-Muller on the module's own seed; ngspice's transient devices are silent, so noise enters here as an
// estimate from .noise of the block
function real gauss;
    input integer unused;
    real u1, u2;
    begin
        u1 = ($unsigned($random(state)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(state)) + 1.0) / 4294967297.0;
        gauss = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    end
endfunction
