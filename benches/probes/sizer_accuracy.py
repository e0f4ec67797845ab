"""Probe: devices sized for 5 nA by the sizer, simulated at the gate voltage it gives, off the fitted grid."""

from shovek import size, spice

CASES = [("nfet", 6, 0.1), ("nfet", 0.7, 0.02), ("nfet", 9, 0.3), ("pfet", 2, 0.1), ("pfet", 3, 0.1),
         ("pfet", 6, 0.05), ("pfet", 1.2, 0.05), ("pfet", 1.8, 0.05), ("pfet", 0.7, 0.02), ("pfet", 15, 0.3)]
CORNERS = ["tt_27", "tt_m20", "ss_m20", "ff_m20", "ff_85"]
TARGET = 5e-9


def deck(sizing):
    kind = sizing.device
    if kind == "nfet":
        body = f"vd d 0 0.5\nvg g 0 {sizing.gate_voltage:.6f}\nx1 d g 0 0"
    else:
        body = f"vs s 0 1.0\nvd d 0 0.5\nvg g 0 {1 - sizing.gate_voltage:.6f}\nx1 d g s s"
    body += (f" sky130_fd_pr__{kind}_01v8_lvt w={sizing.w:.4f} l={sizing.l:g} m={sizing.fingers}\n"
             f".control\nop\nlet id_na = abs(@m.x1.msky130_fd_pr__{kind}_01v8_lvt[id]) * 1e9\n"
             "echo \"id_na = $&id_na\"\n.endc\n")
    return body


def main():
    worst = (0.0, None)
    for corner in CORNERS:
        for device, l, ic in CASES:
            try:
                sizing = size.size_for_ic(device, TARGET, ic, l, corner)
            except size.SizingError as error:
                print(f"{corner} {device} L = {l:g} IC {ic:g}: refused, {error}")
                continue
            output = spice.run(spice.compose("sized device", deck(sizing), corner))
            error = spice.figures(output, ["id_na"])["id_na"] / (TARGET * 1e9) - 1
            print(f"{corner} {device} L = {l:g} IC {ic:g}: {sizing.fingers} x W = {sizing.w:.3f} um, "
                  f"current error {100 * error:+.2f}%")
            if abs(error) > abs(worst[0]):
                worst = (error, f"{device} L = {l:g} at {corner}")
    print(f"sizer accuracy: worst current error = {100 * worst[0]:+.2f}% ({worst[1]})")


if __name__ == "__main__":
    main()
