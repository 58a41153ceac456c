"""Linear lumped networks read from the project's SPICE subcircuits (R, L, C, K lines), solved by nodal analysis.

Used by the tuning (tune.fit) to evaluate the transformers and baluns thousands of times without ngspice. A
subcircuit is read from its file as written: its .subckt parameters (defaults, overridden by the caller), its .param
lines, and elements R, C, L (value in braces, quotes or a number with a SPICE suffix) and K (coupling of two L's).
Any other line inside the subcircuit raises, so a cell that grew a device this reader does not know is not
silently misread.

    z = network_z(cell, params, freq, ports)    # (F, P, P) impedance matrix at the port nodes (to ground)
    cz = noise_cz(z, temp_k)                      # its thermal-noise correlation, one-sided: 2 k T (Z + Z^H)

Equations: modified nodal analysis, one row per node (KCL) and one per inductor (V_a - V_b = j w sum_j M_ij I_j),
M_ij = k_ij sqrt(L_i L_j). A port injects a unit current at its node; z[:, i, j] = V_i for a unit current at j.
"""

import math
import re
from pathlib import Path

import numpy as np

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
GROUND = {"0", "gnd", "vss"}
K_BOLTZMANN = 1.380649e-23


def number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m[1]) * SUFFIX.get(m[2] or "", 1.0)


def evaluate(expr, env):
    e = expr.strip().strip("{}'\"")
    try:
        return number(e)
    except ValueError:
        pass
    e = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkgt])(?![\w])",
               lambda m: repr(float(m[1]) * SUFFIX[m[2]]), e, flags=re.I)
    return float(eval(e, {"__builtins__": {}, "sqrt": math.sqrt, "pi": math.pi}, env))


def read_subckt(path, name):
    """(ports, defaults, body lines) of subcircuit name in path; continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    inside, ports, defaults, body = False, None, {}, []
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        head = w[0].lower()
        if head == ".subckt" and w[1].lower() == name.lower():
            inside = True
            ports = [x.lower() for x in w[2:] if "=" not in x]
            for item in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(x for x in w[2:] if "=" in x)):
                defaults[item[0].lower()] = item[1]
        elif inside and head == ".ends":
            return ports, defaults, body
        elif inside:
            body.append(line.split("$")[0].strip())
    raise ValueError(f"{path}: no subcircuit {name}")


def elements(path, name, params):
    """Ports and the element list [(kind, name, a, b, value)] and couplings [(l1, l2, k)], values evaluated."""
    ports, defaults, body = read_subckt(path, name)
    env = {}
    for k, v in defaults.items():
        env[k] = evaluate(str(params.get(k, v)), env)
    for k in params:
        if k.lower() not in env:
            raise ValueError(f"{name}: no parameter {k}")
    elems, couplings = [], []
    for line in body:
        w = line.split()
        head = w[0].lower()
        if head == ".param":
            for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line[len(w[0]):]):
                env[k.lower()] = evaluate(v, env)
        elif head[0] in "rlc":
            elems.append((head[0], head, w[1].lower(), w[2].lower(), evaluate(w[3], env)))
        elif head[0] == "k":
            couplings.append((w[1].lower(), w[2].lower(), evaluate(w[3], env)))
        else:
            raise ValueError(f"{name}: element this reader does not know: {line}")
    return ports, elems, couplings, env


def network_z(path, name, params, freq, port_nodes, grounded=(), ret=None):
    """Impedance matrix (F, P, P) at port_nodes (subcircuit port names), the nodes in grounded tied to ground
    (centre taps at AC), every other port left open; 1e-12 S from each node to ground keeps a floating winding
    solvable. ret = (path, name) of a two-port return cell (LOCAL, VSS): the network's own VSS port then reaches
    ground through it, as in the chain, instead of being ground itself."""
    ports, elems, couplings, _ = elements(path, name, params)
    gnd = GROUND | {g.lower() for g in grounded}
    if ret is not None:
        rports, relems, rcoup, _ = elements(ret[0], ret[1], {})
        if rcoup or len(rports) != 2:
            raise ValueError(f"{ret[1]}: a return cell is two ports and has no couplings")
        rename = {rports[0]: "vss_local", rports[1]: "0"}
        relems = [(k, f"{n}_ret", rename.get(a, f"{a}_ret"), rename.get(b, f"{b}_ret"), v)
                  for k, n, a, b, v in relems]
        elems = [(k, n, "vss_local" if a == "vss" else a, "vss_local" if b == "vss" else b, v)
                 for k, n, a, b, v in elems] + relems
    elems = [(k, n, a if a not in gnd else "0", b if b not in gnd else "0", v) for k, n, a, b, v in elems]
    nodes = sorted({n for e in elems for n in e[2:4] if n not in GROUND})
    idx = {n: i for i, n in enumerate(nodes)}
    inds = [e for e in elems if e[0] == "l"]
    lidx = {e[1]: i for i, e in enumerate(inds)}
    nn, nl = len(nodes), len(inds)
    mm = np.zeros((nl, nl))
    for i, e in enumerate(inds):
        mm[i, i] = e[4]
    for a, b, k in couplings:
        i, j = lidx[a], lidx[b]
        mm[i, j] = mm[j, i] = k * math.sqrt(inds[i][4] * inds[j][4])
    pn = [p.lower() for p in port_nodes]
    for p in pn:
        if p not in idx:
            raise ValueError(f"{name}: port node {p} is not a node of the network")
    f = np.atleast_1d(np.asarray(freq, dtype=float))
    w = 2 * math.pi * f
    n = nn + nl
    g = np.zeros((n, n))            # conductances and the inductor incidence (frequency-independent)
    c = np.zeros((n, n))            # capacitances (times j w)
    g[:nn, :nn] += 1e-12 * np.eye(nn)
    for kind, _, n1, n2, val in elems:
        if kind == "l":
            continue
        target, y = (g, 1 / val) if kind == "r" else (c, val)
        for x, s in ((n1, 1), (n2, -1)):
            for yy, t in ((n1, 1), (n2, -1)):
                if x in idx and yy in idx:
                    target[idx[x], idx[yy]] += s * t * y
    for i, (_, _, n1, n2, _) in enumerate(inds):
        r = nn + i
        for x, s in ((n1, 1), (n2, -1)):
            if x in idx:
                g[idx[x], r] += s        # branch current leaves n1, enters n2
                g[r, idx[x]] += s        # V(n1) - V(n2) - j w sum M I = 0
        c[r, nn:] -= mm[i]
    a = g[None, :, :] + 1j * w[:, None, None] * c[None, :, :]
    rhs = np.zeros((n, len(pn)), dtype=complex)
    for j, p in enumerate(pn):
        rhs[idx[p], j] = 1.0
    sol = np.linalg.solve(a, np.broadcast_to(rhs, (f.size, n, len(pn))))
    return sol[:, [idx[p] for p in pn], :]


def noise_cz(z, temp_k):
    """One-sided thermal-noise voltage correlation of a passive network at temp_k: 2 k T (Z + Z^H)."""
    return 2 * K_BOLTZMANN * temp_k * (z + np.conj(np.swapaxes(z, -1, -2)))
