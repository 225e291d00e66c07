"""Write an xschem schematic and symbol from a compact device list: each device gets lab_pin
labels on its terminals, and its comment as text beside it."""
NMOS='sg13g2_pr/sg13_lv_nmos.sym'; PMOS='sg13g2_pr/sg13_lv_pmos.sym'; CMIM='sg13g2_pr/cap_cmim.sym'
def build(title, ports, groups, extra_text=()):
    """ports: list of (name, kind in/out/inout); groups: list of (label, [devices]); device = (name, type, d, g, s, b, w, l, ng, comment)"""
    out=['v {xschem version=3.4.7 file_version=1.2}','G {}','K {}','V {}','S {}','E {}']
    out.append(f'T {{{title}}} -300 -420 0 0 0.35 0.35 {{}}')
    y=-360
    for i,(p,k) in enumerate(ports):
        sym={'in':'ipin.sym','out':'opin.sym','inout':'iopin.sym'}[k]
        out.append(f'C {{{sym}}} -300 {y+i*25} 0 0 {{name=p{i+1} lab={p}}}')
    lab=[0]
    def L(x,y,net):
        lab[0]+=1; out.append(f'C {{lab_pin.sym}} {x} {y} 0 {0 if x%200!=120 else 1} {{name=l{lab[0]} lab={net}}}')
    gx=0
    for gi,(glabel,devs) in enumerate(groups):
        x0=gi*420; y0=0
        out.append(f'T {{{glabel}}} {x0-40} {y0-80} 0 0 0.25 0.25 {{}}')
        for di,dev in enumerate(devs):
            name,typ,d,g,s,b,w,l,ng,comment=dev
            x=x0; yy=y0+di*120
            if typ in('n','p'):
                sym=NMOS if typ=='n' else PMOS
                model='sg13_lv_nmos' if typ=='n' else 'sg13_lv_pmos'
                out.append(f'C {{{sym}}} {x} {yy} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}')
                if typ=='n': pins=[(x-20,yy,g),(x+20,yy-30,d),(x+20,yy+30,s),(x+20,yy,b)]
                else: pins=[(x-20,yy,g),(x+20,yy+30,d),(x+20,yy-30,s),(x+20,yy,b)]
                for px,py,net in pins:
                    lab[0]+=1; flip = 0 if px<x else 1
                    out.append(f'C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{lab[0]} lab={net}}}')
            elif typ=='c':
                out.append(f'C {{{CMIM}}} {x} {yy} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}')
                for px,py,net in [(x,yy-30,d),(x,yy+30,s)]:
                    lab[0]+=1; out.append(f'C {{lab_pin.sym}} {px} {py} 0 1 {{name=l{lab[0]} lab={net}}}')
            if comment:
                out.append(f'T {{{comment}}} {x+90} {yy-20} 0 0 0.2 0.2 {{}}')
    for t in extra_text: out.append(t)
    return '\n'.join(out)+'\n'
def symbol(ports, width=240):
    ins=[p for p in ports if p[1]=='in']; outs=[p for p in ports if p[1]!='in']
    n=max(len(ins),len(outs)); h=20*n+20
    o=['v {xschem version=3.4.7 file_version=1.2}','K {type=subcircuit','format="@name @pinlist @symname"','template="name=x1"','}',
       f'L 4 -{width//2} -{h//2} {width//2} -{h//2} {{}}',f'L 4 {width//2} -{h//2} {width//2} {h//2} {{}}',
       f'L 4 {width//2} {h//2} -{width//2} {h//2} {{}}',f'L 4 -{width//2} {h//2} -{width//2} -{h//2} {{}}',
       'T {@symname} -40 -%d 0 0 0.25 0.25 {}' % (h//2+30),'T {@name} -40 %d 0 0 0.2 0.2 {}' % (h//2+10)]
    li=ri=0
    for p,k in ports:
        if k=='in':
            y=-h//2+20+li*20; li+=1; x=-width//2-20
            o.append(f'L 4 {x} {y} {-width//2} {y} {{}}'); o.append(f'B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={p} dir=in}}')
            o.append(f'T {{{p}}} {-width//2+5} {y-6} 0 0 0.15 0.15 {{}}')
        else:
            y=-h//2+20+ri*20; ri+=1; x=width//2+20
            o.append(f'L 4 {width//2} {y} {x} {y} {{}}'); o.append(f'B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={p} dir={k}}}')
            o.append(f'T {{{p}}} {width//2-5} {y-6} 0 1 0.15 0.15 {{}}')
    return '\n'.join(o)+'\n'
