#!/usr/bin/env python3
"""Write the trial results of the set-up and hold search's tests."""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD, BITS = 1.2, 16

# Q after each operation of the trial sequence, and the sixteen words at the end
OUTPUTS = (0x5555, 0x5555, 0xAAAA, 0x5555, 0x5555, 0x5555, 0xAAAA)
WORDS = tuple(0xAAAA if word in (5, 10) else 0x3333 if word % 2 else 0xCCCC for word in range(16))


def results(flips=()):
    """A trial's printed results, with the named results at the other rail."""
    lines = []
    for prefix, words in (("q", OUTPUTS), ("cell", WORDS)):
        for index, word in enumerate(words):
            for bit in range(BITS):
                name = f"{prefix}{index}_{bit}"
                one = bool((word >> bit) & 1) != (name in flips)
                lines.append(f"{name} = {VDD if one else 0.0012:g}")
    return lines


def write(name, lines):
    (HERE / name).write_text("".join(line + "\n" for line in lines))
    print(f"wrote {name}")


def main():
    write("pass.txt", results())

    # Lose bit 3 of the read of word 10 and bit 0 of the last write
    write("fail.txt", results({"q2_3", "cell5_0"}))

    # Leave the last cell out, then garble one value
    write("truncated.txt", results()[:-1])
    garbled = results()
    garbled[40] = garbled[40].split("=")[0] + "= 1.2e"
    write("garbled.txt", garbled)


if __name__ == "__main__":
    main()
