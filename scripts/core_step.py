"""Step at the comparator of the drawn core over the rms noise at the same place."""

from trip import settled_step
from waveform import column, main, read_noise, read_table


def measure(folder):
    table = read_table(folder / "core_step.dat")
    step = settled_step(column(table, "time"), column(table, "v(env)"),
                        column(table, "v(xcore.op2)") - column(table, "v(xcore.on2)"))
    noise = read_noise(folder)
    return {"step_mv": step * 1e3, "noise_uv": noise * 1e6, "step_over_noise": step / noise}


if __name__ == "__main__":
    main(measure)
