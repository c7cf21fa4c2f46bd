# harcap_amp and harcap_replica netlists
import json
import sys

NF = 'sky130_fd_pr__nfet_01v8'
PF = 'sky130_fd_pr__pfet_01v8'
MIM = 'sky130_fd_pr__cap_mim_m3_1 w=12 l=12'
GENERATED = '* Typed out by ip/type_amp.py from its size table; change the table and rerun it.'

def fmt(x):
    s = f'{x:.4f}'.rstrip('0').rstrip('.')
    return s

def mos(name, d, g, s, b, kind, w, l, note=''):
    ad = fmt(0.29 * w); pdv = fmt(2 * (w + 0.29))
    line = f'{name} {d} {g} {s} {b} {kind} w={fmt(w)} l={fmt(l)} ad={ad} as={ad} pd={pdv} ps={pdv}'
    if note:
        line += f'    $ {note}'
    return line

def group(prefix, count, d, g, s, b, kind, w, l, note=''):
    return [mos(f'{prefix}{i+1}', d, g, s, b, kind, w, l, note if i == 0 else '') for i in range(count)]

def caps(prefix, count, top, bottom, note=''):
    out = []
    for i in range(count):
        line = f'{prefix}{i+1} {top} {bottom} {MIM}'
        if i == 0 and note:
            line += f'    $ {note}'
        out.append(line)
    return out

DEFAULT = dict(
    tail=(16, 25, 1), pair=(8, 25, 0.5), src=(14, 25, 1), pcas=(6, 25, 1), ncas=(6, 25, 1), sink=(6, 10, 0.5),
    # bias
    diode=(2, 23.5, 1), pass_=(1, 4, 0.15), bpsink=(4, 23, 1), bpsrc=(4, 25, 1), bpcas=(4, 25, 1),
    cpsink=(2, 23.5, 1), cpdiode=(2, 7, 2), cnsrc=(1, 25, 1), cnrefsink=(1, 23.5, 1), cnref=(1, 25, 1), cndiode=(1, 5, 4), vbcaps=4,
)

def amp(p):
    L = ['* harcap_amp', GENERATED,
         '.subckt harcap_amp VDD VSS INP INN SUMP SUMN GP GN OUTP OUTN VX VXG VB VBN VBP VCP VCN']
    n, w, l = p['tail']
    L += ['', '* tail'] + group('XTAIL', n, 'TAIL', 'VBN', 'VSS', 'VSS', NF, w, l, '400 um2 for matching, 0.14 V across it at ss_cold')
    n, w, l = p['pair']
    L += ['', '* input pair'] + group('XINP', n, 'FOLDP', 'GP', 'TAIL', 'VSS', NF, w, l, 'deep weak inversion leaves the tail its headroom') \
         + group('XINN', n, 'FOLDN', 'GN', 'TAIL', 'VSS', NF, w, l)
    n, w, l = p['src']
    L += ['', '* PMOS sources'] + group('XSRCP', n, 'FOLDP', 'VBP', 'VDD', 'VDD', PF, w, l, '350 um2 for matching') \
         + group('XSRCN', n, 'FOLDN', 'VBP', 'VDD', 'VDD', PF, w, l)
    n, w, l = p['pcas']
    L += ['', '* PMOS cascodes'] + group('XPCASP', n, 'OUTP', 'VCP', 'FOLDP', 'VDD', PF, w, l, p.get('pcas_note', '')) \
         + group('XPCASN', n, 'OUTN', 'VCP', 'FOLDN', 'VDD', PF, w, l)
    n, w, l = p['ncas']
    L += ['', '* NMOS cascodes'] + group('XNCASP', n, 'OUTP', 'VCN', 'SINKP', 'VSS', NF, w, l, p.get('ncas_note', '')) \
         + group('XNCASN', n, 'OUTN', 'VCN', 'SINKN', 'VSS', NF, w, l)
    n, w, l = p['sink']
    L += ['', '* sinks'] + group('XSINKP', n, 'SINKP', 'VXG', 'VSS', 'VSS', NF, w, l, 'small gate keeps a near 0.53') \
         + group('XSINKN', n, 'SINKN', 'VXG', 'VSS', 'VSS', NF, w, l)
    L += ['', '* input capacitors'] + caps('XCIP', 10, 'SUMN', 'INP') + caps('XCIN', 10, 'SUMP', 'INN')
    L += ['', '* feedback capacitors'] + caps('XCFP', 2, 'SUMP', 'OUTP') + caps('XCFN', 2, 'SUMN', 'OUTN')
    L += ['', '* common-mode sense'] + caps('XCSP', 3, 'VX', 'OUTP') + caps('XCSN', 3, 'VX', 'OUTN')
    L += ['', '* common-mode reference'] + caps('XCCM', 4, 'VX', 'VB', '2C_CM')
    L += ['.ends']
    return '\n'.join(L) + '\n'

def replica(p):
    L = ['* harcap_replica', GENERATED,
         '.subckt harcap_replica VDD VSS IBIAS VREFCM VBN VBP VCP VCN VB']
    n, w, l = p['diode']
    L += ['', '* bias input'] + group('XDIODE', n, 'IBIAS', 'IBIAS', 'VSS', 'VSS', NF, w, l, '80 uA in the tail at its 0.2 V drain')
    n, w, l = p['pass_']
    L += ['* IBIAS and VBN are separate ports, so an NMOS that is always on joins them.',
          '* While PD holds VBN low, the bench current flows through it into the pull.']
    L += group('XPASS', n, 'VBN', 'VDD', 'IBIAS', 'VSS', NF, w, l)
    n, w, l = p['bpsink']
    L += ['', '* VBP branch'] + group('XBPSINK', n, 'VBP', 'VBN', 'VSS', 'VSS', NF, w, l, '70 uA in each PMOS source, 20 uA to slew VBP after power-down')
    n, w, l = p['bpsrc']
    L += group('XBPSRC', n, 'BPMID', 'VBP', 'VDD', 'VDD', PF, w, l)
    n, w, l = p['bpcas']
    L += group('XBPCAS', n, 'VBP', 'VCP', 'BPMID', 'VDD', PF, w, l)
    n, w, l = p['cpsink']
    L += ['', '* VCP branch'] + group('XCPSINK', n, 'VCP', 'VBN', 'VSS', 'VSS', NF, w, l)
    n, w, l = p['cpdiode']
    L += group('XCPDIODE', n, 'VCP', 'VCP', 'VDD', 'VDD', PF, w, l, 'PMOS sources at 0.16 V at ss_hot')
    n, w, l = p['cnrefsink']
    L += ['', '* VCN branch',
          '* VCN takes its current from a reference of its own rather than from VBP, so that it',
          '* rises with VBN while VBP is still slewing down from VDD after power-down.']
    L += group('XCNREFSINK', n, 'CNREF', 'VBN', 'VSS', 'VSS', NF, w, l)
    n, w, l = p['cnref']
    L += group('XCNREF', n, 'CNREF', 'CNREF', 'VDD', 'VDD', PF, w, l)
    n, w, l = p['cnsrc']
    L += group('XCNSRC', n, 'VCN', 'CNREF', 'VDD', 'VDD', PF, w, l)
    n, w, l = p['cndiode']
    L += group('XCNDIODE', n, 'VCN', 'VCN', 'VSS', 'VSS', NF, w, l, 'sinks at 0.15 V at ss_hot')
    # replica half circuit at half scale
    half = lambda k: (p[k][0] // 2, p[k][1], p[k][2])
    n, w, l = (p['tail'][0] // 4, p['tail'][1], p['tail'][2])
    L += ['', '* replica half circuit, half scale',
          '* Its input sits at VREFCM and its output drives its own sink gates, so VB is the',
          '* sink-gate voltage that balances the amplifier with its outputs at VREFCM.']
    L += group('XRTAIL', n, 'RTAIL', 'VBN', 'VSS', 'VSS', NF, w, l)
    n, w, l = half('pair')
    L += group('XRIN', n, 'RFOLD', 'VREFCM', 'RTAIL', 'VSS', NF, w, l)
    n, w, l = half('src')
    L += group('XRSRC', n, 'RFOLD', 'VBP', 'VDD', 'VDD', PF, w, l)
    n, w, l = half('pcas')
    L += group('XRPCAS', n, 'VB', 'VCP', 'RFOLD', 'VDD', PF, w, l)
    n, w, l = half('ncas')
    L += group('XRNCAS', n, 'VB', 'VCN', 'RSINK', 'VSS', NF, w, l)
    n, w, l = half('sink')
    L += group('XRSINK', n, 'RSINK', 'VB', 'VSS', 'VSS', NF, w, l)
    L += ['', '* VB decoupling'] + caps('XCVB', p['vbcaps'], 'VB', 'VSS')
    L += ['.ends']
    return '\n'.join(L) + '\n'

# write both netlists into the folder given
if __name__ == '__main__':
    p = dict(DEFAULT)
    if len(sys.argv) > 2:
        p.update({k: tuple(v) if isinstance(v, list) else v for k, v in json.loads(sys.argv[2]).items()})
    out = sys.argv[1]
    for name, text in (('harcap_amp', amp(p)), ('harcap_replica', replica(p))):
        print(f'writing {out}/{name}.spice')
        with open(f'{out}/{name}.spice', 'w') as handle:
            handle.write(text)
