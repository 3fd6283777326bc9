import random
import sys

from kaudra.model import Converter, Stage, STAGE1_LSB, STAGE2_LSB

SEED = 20261223


def converters():
    """The ideal design, then converters whose stages lean on the redundancy."""
    yield Converter()
    yield Converter(stage1=Stage([8, 4, 2, 1], STAGE1_LSB, offset=0.04))
    yield Converter(stage1=Stage([8, 4, 2, 1], STAGE1_LSB, offset=-0.04), gain=7.4)
    yield Converter(gain=8.6, ra_offset=0.01, curvature=0.03,
                    stage2=Stage([16, 8, 4, 2, 1], STAGE2_LSB, offset=0.02))


def vectors(rng):
    """One line per conversion: stage-1 and stage-2 decisions, their ready flags, code, undec."""
    lines = []
    for converter in converters():
        inputs = [-1.2 + (code + 0.5) * 2.4 / 256 for code in range(256)]
        inputs += [rng.uniform(-1.35, 1.35) for _ in range(200)]
        inputs += [-1.3, 1.3, -1.25, 1.25]
        for vin in inputs:
            undecided1 = {rng.randrange(4)} if rng.random() < 0.03 else None
            undecided2 = {rng.randrange(5)} if rng.random() < 0.03 else None
            d1, dec1, d2, dec2, code, undec = converter.convert(vin, undecided1, undecided2)
            ready1 = "".join("0" if undecided1 and k in undecided1 else "1" for k in range(4))
            ready2 = "".join("0" if undecided2 and k in undecided2 else "1" for k in range(5))
            lines.append("%s %s %s %s %d %d" % ("".join(map(str, dec1)), ready1,
                                                "".join(map(str, dec2)), ready2, code, int(undec)))
    return lines


def main(path):
    lines = vectors(random.Random(SEED))
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    print("conversions = %d" % len(lines))


if __name__ == "__main__":
    main(sys.argv[1])
