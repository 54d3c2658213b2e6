package lesgain_noise;

    // standard normal deviate by Box-Muller from two draws of a seeded $random stream
    function automatic real normal(input int first, input int second);
        real uniform1, uniform2;
        uniform1 = ($unsigned(first) + 1.0) / 4294967297.0;
        uniform2 = ($unsigned(second) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(uniform1)) * $cos(2.0 * 3.141592653589793 * uniform2);
    endfunction

endpackage
