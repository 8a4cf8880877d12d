#!/usr/bin/env python3
"""Junction areas and perimeters of a multi-finger MOS, as the cells give them.

Inner diffusions are 0.38 um long and shared by two fingers; the two outer ones are 0.34 um.
Source takes the outer diffusion at the left, and the drain the one at the right when ng is odd.
"""
import argparse

INNER = 0.38
OUTER = 0.34


def junctions(w, ng):
    finger = w / ng
    regions = [OUTER] + [INNER] * (ng - 1) + [OUTER]
    source = regions[0::2]
    drain = regions[1::2]
    area = lambda parts: sum(finger * length for length in parts)
    perimeter = lambda parts: sum(2 * (finger + length) for length in parts)
    return area(source), area(drain), perimeter(source), perimeter(drain)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("w", type=float, help="total width in um")
    parser.add_argument("ng", type=int)
    args = parser.parse_args()
    a_s, a_d, p_s, p_d = junctions(args.w, args.ng)
    print(f"as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u")


if __name__ == "__main__":
    main()
