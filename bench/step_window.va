// Time-step windows for pulsed benches

`include "disciplines.vams"

module step_window(guard);
    inout guard;
    electrical guard;

    parameter real period = 4e-9;
    parameter real first = 2e-9 from [0:inf);
    parameter real width = 400e-12 from (0:inf);
    parameter real fine = 2e-12 from (0:inf);
    parameter real coarse = 20e-12 from (0:inf);

    real into, until;

    analog begin
        // keep the guard node defined
        I(guard) <+ V(guard) / 1e6;

        // time left to the next window, zero inside one
        into = $abstime - first;
        if (into < 0)
            until = -into;
        else begin
            into = into - period * floor(into / period);
            if (into < width)
                until = 0;
            else
                until = period - into;
        end

        // step finely inside a window and halve the way to the next one outside
        if (until <= 0)
            $bound_step(fine);
        else
            $bound_step(min(coarse, 0.5 * until + fine));
    end
endmodule
