# Synthetic ngspice transient files

import numpy as np


def write_raw(path, time, traces, cut=0):
    # Write an ngspice binary transient .raw, less `cut` trailing bytes
    names = ["time"] + list(traces)
    head = ["Title: synthetic transient", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = np.column_stack([time] + [traces[name] for name in traces]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - cut])
