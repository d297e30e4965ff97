import json
import sys
from sheet import Sheet

P = json.load(open(sys.argv[1]))
OUT = sys.argv[2]
N = P['notes']


def ring():
    s = Sheet()
    order = ['VBN', 'VBP', 'BAND0', 'BAND1', 'BAND2', 'BAND3', 'BAND4', 'PULSE', 'EN', 'NODE', 'CLK', 'VDD', 'VSS']
    s.ports(order[:9], ['NODE', 'CLK'], ['VDD', 'VSS'], order)
    L = P['l_ring']
    stages = [('A', 'B', 'VDD'), ('B', 'C', 'VDD'), ('C', 'A', 'EN')]
    n = 0
    for k, (inp, out, en) in enumerate(stages, 1):
        n += 1; s.fet(f'N{n}', 'pmos_rvt', L, P['ps'], f'XP{k}', 'VBP', 'VDD', 'VDD', N['ps'] if k == 1 else None)
        n += 1; s.fet(f'N{n}', 'pmos_rvt', L, P['np'], out, inp, f'XP{k}', 'VDD', N['np'] if k == 1 else None)
        n += 1; s.fet(f'N{n}', 'nmos_rvt', L, P['nn'], out, inp, f'XN{k}', 'VSS', N['nn'] if k == 1 else None)
        n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', P['ne'], f'XN{k}', en, f'XE{k}', 'VSS', N['ne'] if k == 3 else (N['ne_dummy'] if k == 1 else None))
        n += 1; s.fet(f'N{n}', 'nmos_rvt', L, P['ns'], f'XE{k}', 'VBN', 'VSS', 'VSS', N['ns'] if k == 1 else None)
    # band bank
    c = 0
    for k, node in enumerate(['A', 'B', 'C'], 1):
        for bit in range(5):
            c += 1
            weight = 2 ** bit
            s.cap(f'C{c}', f"{{{weight * P['cu']}f*cscale}}", node, f'S{node}{bit}', N['cu'] if c == 1 else None)
            n += 1
            s.fet(f'N{n}', 'nmos_rvt', '20n', P['sw'] * weight, f'S{node}{bit}', f'BANDB{bit}', 'VSS', 'VSS', N['sw'] if c == 1 else None)
            s.res(f'R{c}', f"{{{P['rplate'] / weight:g}k*rscale}}", f'S{node}{bit}', f'BAND{bit}', N['rplate'] if c == 1 else None)
    for bit in range(5):
        n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', 2, f'BANDB{bit}', f'BAND{bit}', 'VDD', 'VDD', N['bandinv'] if bit == 0 else None)
        n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', 2, f'BANDB{bit}', f'BAND{bit}', 'VSS', 'VSS')
    # start and injection
    n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', P['nen'], 'A', 'EN', 'VDD', 'VDD', N['enpu'])
    n += 1; s.fet(f'N{n}', 'nmos_rvt', P['linj'], P['ninj'], 'A', 'PULSE', 'VSS', 'VSS', N['inj'])
    # taps
    for node, out, tag in [('A', 'NODE', 'TA'), ('B', 'CLK', 'TB'), ('C', 'DUMMY', 'TC')]:
        chain = [node, f'{tag}1', f'{tag}2', out]
        for i in range(3):
            n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', P['tp'][i], chain[i + 1], chain[i], 'VDD', 'VDD', N['tap'][i] if tag == 'TA' else None)
            n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', P['tn'][i], chain[i + 1], chain[i], 'VSS', 'VSS')
    s.cap('C16', f"{{{P['cdummy']}f*cscale}}", 'DUMMY', 'VSS', N['cdummy'])
    s.write(f'{OUT}/ring_osc.sch')


def bias():
    s = Sheet()
    order = ['VCTRL', 'PD', 'FAST', 'ICP0', 'ICP1', 'ICP2', 'VBN', 'VBP', 'IREF', 'VPRE', 'VDD', 'VSS']
    s.ports(order[:6], ['VBN', 'VBP', 'IREF', 'VPRE'], ['VDD', 'VSS'], order)
    B = P['bias']
    n = 0
    # control inverters
    for net in ['PD', 'FAST', 'ICP0', 'ICP1', 'ICP2']:
        n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', 2, f'{net}B', net, 'VDD', 'VDD', N['inv'] if net == 'PD' else None)
        n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', 2, f'{net}B', net, 'VSS', 'VSS')
    # ring current
    n += 1; s.fet(f'N{n}', 'nmos_slvt', B['lv'], B['nv'], 'PM', 'VCTRL', 'SV', 'VSS', N['nv'])
    s.res('R1', f"{{{B['rv']}*rscale}}", 'SV', 'SW', N['rv'])
    n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', 4, 'SW', 'PDB', 'VSS', 'VSS', N['pdsw'])
    n += 1; s.fet(f'N{n}', 'nmos_rvt', B['lf'], B['nf'], 'PM', 'PDB', 'SF', 'VSS', N['nf'])
    s.res('R2', f"{{{B['rf']}*rscale}}", 'SF', 'VSS', N['rf'])
    n += 1; s.fet(f'N{n}', 'pmos_rvt', B['lb'], B['nm'], 'PM', 'PM', 'VDD', 'VDD', N['nm'])
    n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', 2, 'PM', 'PDB', 'VDD', 'VDD', N['pdpu'])
    n += 1; s.fet(f'N{n}', 'pmos_rvt', B['lb'], B['nc'], 'VBN', 'PM', 'VDD', 'VDD')
    n += 1; s.fet(f'N{n}', 'nmos_rvt', B['lb'], B['nd'], 'VBN', 'VBN', 'VSS', 'VSS', N['nd'])
    n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', 2, 'VBN', 'PD', 'VSS', 'VSS', N['pdpd'])
    n += 1; s.fet(f'N{n}', 'nmos_rvt', B['lb'], B['nd'], 'VBP', 'VBN', 'VSS', 'VSS')
    n += 1; s.fet(f'N{n}', 'pmos_rvt', B['lb'], B['na'], 'VBP', 'VBP', 'VDD', 'VDD', N['na'])
    n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', 2, 'VBP', 'PDB', 'VDD', 'VDD')
    # pump reference
    lr = B['lr']
    n += 1; s.fet(f'N{n}', 'pmos_rvt', lr, B['nr'], 'PR', 'PR', 'VDD', 'VDD', N['nr'])
    s.res('R3', f"{{{B['rr']}*rscale}}", 'PR', 'SR', N['rr'])
    n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', 2, 'SR', 'PDB', 'VSS', 'VSS')
    n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', 2, 'PR', 'PDB', 'VDD', 'VDD')
    unit = B['nr'] // 8
    n += 1; s.fet(f'N{n}', 'pmos_rvt', lr, B['nr'], 'IREF', 'PR', 'VDD', 'VDD', N['base'])
    for bit in range(3):
        n += 1; s.fet(f'N{n}', 'pmos_rvt', lr, unit * 2 ** bit, 'IREF', 'PR', f'SI{bit}', 'VDD', N['icp'] if bit == 0 else None)
        n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', 2, f'SI{bit}', f'ICP{bit}B', 'VDD', 'VDD', N['icpsw'] if bit == 0 else None)
    n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', B['nfh'], 'VF', 'FASTB', 'VDD', 'VDD', N['fasthead'])
    n += 1; s.fet(f'N{n}', 'pmos_rvt', lr, 3 * B['nr'], 'IREF', 'PR', 'VF', 'VDD', N['fast'])
    for bit in range(3):
        n += 1; s.fet(f'N{n}', 'pmos_rvt', lr, 3 * unit * 2 ** bit, 'IREF', 'PR', f'SF{bit}', 'VDD')
        n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', 2, f'SF{bit}', f'ICP{bit}B', 'VF', 'VDD')
    # preset level
    n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', B['npre'], 'VT', 'PD', 'VDD', 'VDD', N['presw'])
    s.res('R4', f"{{{B['rtop']}*rscale}}", 'VT', 'VPRE', N['rpre'])
    s.res('R5', f"{{{B['rbot']}*rscale}}", 'VPRE', 'VSS')
    s.write(f'{OUT}/bias.sch')


def buffer():
    s = Sheet()
    order = ['IN', 'EN', 'OUT', 'VDD', 'VSS']
    s.ports(['IN', 'EN'], ['OUT'], ['VDD', 'VSS'], order)
    O = P['buf']
    n = 0
    # NAND of IN and EN, then even chain to OUT
    n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', O['nand_p'], 'X1', 'IN', 'VDD', 'VDD', N['nand'])
    n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', O['nand_p'], 'X1', 'EN', 'VDD', 'VDD')
    n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', O['nand_n'], 'X1', 'IN', 'XS', 'VSS')
    n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', O['nand_n'], 'XS', 'EN', 'VSS', 'VSS')
    chain = ['X1', 'X2', 'X3', 'OUT']
    for i in range(3):
        n += 1; s.fet(f'N{n}', 'pmos_rvt', '20n', O['p'][i], chain[i + 1], chain[i], 'VDD', 'VDD', N['buf'][i])
        n += 1; s.fet(f'N{n}', 'nmos_rvt', '20n', O['n'][i], chain[i + 1], chain[i], 'VSS', 'VSS')
    s.write(f'{OUT}/out_buffer.sch')


ring()
bias()
buffer()
