"""Post script of the sampler bench: sampled SFDR of the held charge and device stress of both switches."""

import sys

from measure import sfdr, stress


def main(cell="cells/cavsd2_swboot.spice"):
    status = sfdr.main(["sampler_samples.txt", "--samples", "257", "--bin", "1"])
    status |= stress.main(["swboot_p.dat", "--cell", cell,
                           "--subckt", "cavsd2_swboot", "--name", "swboot_stress_v"])
    return status


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
