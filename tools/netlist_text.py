"""Netlist text repairs shared by the block benches."""


def restore_ports(text):
    # xschem folds a long top-cell port list into commented '*+' lines; put them back
    out, in_header = [], False
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            in_header = True
        elif in_header and line.startswith("*+"):
            line = line[1:]
        else:
            in_header = False
        out.append(line)
    return "\n".join(out) + "\n"
