import numpy as np


def write_raw(path, vectors, binary=True, plotname="Transient Analysis"):
    names = list(vectors)
    rows = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = [
        "Title: test deck",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    kinds = ["time" if name == "time" else "voltage" for name in names]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    if binary:
        text = "\n".join(lines + ["Binary:"]) + "\n"
        path.write_bytes(text.encode() + rows.astype("<f8").tobytes())
    else:
        body = []
        for point, row in enumerate(rows):
            body.append(f" {point}\t{row[0]:.16e}")
            body += [f"\t{value:.16e}" for value in row[1:]]
        path.write_text("\n".join(lines + ["Values:"] + body) + "\n")
    return path
