from pathlib import Path

import ibias_tb as tb
import measure
import spice

FREQUENCY = 1e5
FREQUENCY_INDEX = 10  # dec 10 from 10 kHz puts 100 kHz at index 10


def spectrum(env, trim, restore):
    label = "noise" if restore else "noise_unrestored"

    def solve(guess):
        name = label if guess else f"{label}_fresh"
        deck = ["* output current noise, high range code 63", tb.header(env, env.temp, env.vdd, klu=False),
                tb.cells(env, env.temp, restore=restore, noise=restore), tb.includes(),
                tb.top(trim=trim, guess=guess),
                "* the sunk current as a voltage, through a noiseless transresistance of 1 ohm",
                "Hsense sense 0 vsink 1",
                "* .noise wants an input source with an AC value; this one drives nothing of the IP",
                "Vnoise_in noise_in 0 dc 0 ac 1",
                "Rnoise_in noise_in 0 1meg",
                ".control", "op", f"let iout = {tb.iout_expression()}", 'echo "iout = $&iout"',
                tb.loop_lines(),
                "* the noise analysis solves its operating point again, from the loops of the first",
                tb.guess_control("xdut.xcore.") if guess else "",
                "noise v(sense) vnoise_in dec 10 10k 1meg",
                "setplot noise1",
                f"let in_freq = frequency[{FREQUENCY_INDEX}]",
                f"let in_density = onoise_spectrum[{FREQUENCY_INDEX}]",
                'echo "noise_freq = $&in_freq"', 'echo "noise_density = $&in_density"',
                ".endc", ".end"]
        figures = spice.run_deck(Path(env.folder) / name, "\n".join(deck), name=name,
                                 expect=("iout", "noise_freq", "noise_density"))
        tb.check_loops(figures, env.temp, name, restore)
        # without the body TC the output at -40 or 105 C is several percent off by design
        tolerance = tb.ALIVE_TOLERANCE if restore else tb.UNTRIMMED_TOLERANCE
        tb.check_alive(tb.figure(figures, "iout"), tb.FULL_SCALE["high"], name, tolerance)
        return measure.noise_pa(tb.figure(figures, "noise_freq"), tb.figure(figures, "noise_density"),
                                FREQUENCY)

    return tb.guessed(solve, label)


def run(env):
    trim = tb.trim(env)
    restored = spectrum(env, trim, restore=True)
    unrestored = spectrum(env, trim, restore=False)
    print(f"trim_code = {trim}")
    print(f"in_100k_pa = {restored:.6g}")
    print(f"in_100k_unrestored_pa = {unrestored:.6g}")


if __name__ == "__main__":
    tb.main(run)
