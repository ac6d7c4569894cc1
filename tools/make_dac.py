#!/usr/bin/env python3
"""Writes cells/segloc_dac.spice: the string, the binary tree and the bit inverters are regular."""

import sys
from pathlib import Path

def geo(w,ng):
    z1,z2=0.34,0.38; wf=w/ng
    if ng%2:
        a=wf*(z1+(ng-1)/2*z2); p=2*(wf*((ng-1)/2+1)+z1+(ng-1)/2*z2); return a,a,p,p
    a_s=wf*(2*z1+max(0,(ng-2)/2)*z2); a_d=wf*z2/2*ng
    p_s=2*(wf*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2); p_d=(wf+z2)*ng
    return a_s,a_d,p_s,p_d
def g(x): return ("%.4f"%x).rstrip('0').rstrip('.')
def mos(name,d,gt,s,b,typ,w,l,ng,comment=None):
    a_s,a_d,p_s,p_d=geo(w,ng)
    line=f"{name} {d} {gt} {s} {b} sg13_lv_{typ} w={g(w)}u l={g(l)}u ng={ng} as={g(a_s)}p ad={g(a_d)}p ps={g(p_s)}u pd={g(p_d)}u"
    if comment: line+=" $ "+comment
    return line

P=dict(unit_w=4, unit_l=0.52,
       bot1_n=44.85, botx_n=30.55, top1_n=16.35, topx_n=27.85,
       fol_w=40, fol_l=0.5, fol_ng=8,
       diode_w=20, diode_l=1, diode_ng=4,
       sink_w=60, sink_l=1, sink_ng=12,
       tg=[(1,2),(1,2),(1,2),(1,2),(1,2),(1,2)])
for a in sys.argv[1:]:
    k,v=a.split('='); P[k]=eval(v)
ru=65/P['unit_w']*4*P['unit_l']+70/P['unit_w']
for n in ['bot1','botx','top1','topx']:
    P[n+'_l']=round((P[n+'_n']*ru-70/P['unit_w'])/(260/P['unit_w']),2)
L=[]
L.append("* Segloc tuning DAC: resistor string, binary tree, NMOS follower onto tune")
L.append("* Written by tools/make_dac.py; edit the sizes there and run it again.")
L.append("")
L.append(".subckt segloc_dac vdd vss code5 code4 code3 code2 code1 code0 range tune ibias")
L.append("")
L.append("* follower bias")
L.append(mos("xmd","ibias","ibias","vss","vss","nmos",P['diode_w'],P['diode_l'],P['diode_ng'],"50 uA diode, 20 um2 for the mirror's share of tune sigma"))
L.append(mos("xmk","tune","ibias","vss","vss","nmos",P['sink_w'],P['sink_l'],P['sink_ng'],"3x, 150 uA is what the budget leaves after the string, saturated down to tune 0.1 V"))
L.append("")
L.append("* source follower")
L.append(mos("xmf","vdd","gate","tune","vss","nmos",P['fol_w'],P['fol_l'],P['fol_ng'],"20 um2 for 1 mV sigma, wide and short for the lowest Vgs and the most headroom"))
L.append("")
L.append("* range set points")
L.append("* The string's ends sit at ratios of vdd set by the four parts below, counted in string")
L.append("* units (51.3 ohm, 65 ohm/um at 4 um width plus 17.5 ohm of heads). The follower's Vgs")
L.append("* comes off each tap, so the tune window at tt is 0.10 to 0.60 V in range 1 and 0.15 to")
L.append("* 0.50 V in range 0. To move a set point, change a part's length.")
uw=P['unit_w']
def part(name,a,b,n,text):
    return f"{name} {a} {b} vss rppd w={g(uw)}u l={g(P[n+'_l'])}u b=0 m=1 $ {g(P[n+'_n'])} units, {text}"
L.append(part("xrt1","top_mid","top","top1","top part in both ranges"))
L.append(part("xrtx","vdd","top_mid","topx","added top part in range 0"))
L.append(part("xrb1","t0","bot_mid","bot1","bottom part in both ranges"))
L.append(part("xrbx","bot_mid","vss","botx","added bottom part in range 0"))
L.append(mos("xmpr","top_mid","range_b","vdd","vdd","pmos",20,0.13,4,"shorts the added top part in range 1, 15 ohm against 0.8 kohm"))
L.append(mos("xmnr","bot_mid","range","vss","vss","nmos",10,0.13,2,"shorts the added bottom part in range 1, 15 ohm against 2.3 kohm"))
L.append(mos("xmpi","range_b","range","vdd","vdd","pmos",1,0.13,1))
L.append(mos("xmni","range_b","range","vss","vss","nmos",0.5,0.13,1))
L.append("")
L.append("* uniform string")
for k in range(64):
    hi = "top" if k==63 else f"t{k+1}"
    c = " $ 7.9 mV a step at tune in range 1, 4 um wide for matching" if k==0 else ""
    L.append(f"xru{k} {hi} t{k} vss rppd w={g(uw)}u l={g(P['unit_l'])}u b=0 m=1{c}")
L.append("")
L.append("* bit inverters")
for b in range(6):
    nw,pw = (0.5,1) if b>=3 else (1,2)
    note = {0: "the three lower bits drive 32 to 128 tree gates each way", 3: "16 tree gates or fewer each way"}.get(b)
    L.append(mos(f"xmpb{b}",f"bit{b}_b",f"code{b}","vdd","vdd","pmos",pw,0.13,1,note))
    L.append(mos(f"xmnb{b}",f"bit{b}_b",f"code{b}","vss","vss","nmos",nw,0.13,1))
    L.append(mos(f"xmpt{b}",f"bit{b}",f"bit{b}_b","vdd","vdd","pmos",pw,0.13,1))
    L.append(mos(f"xmnt{b}",f"bit{b}",f"bit{b}_b","vss","vss","nmos",nw,0.13,1))
L.append("")
prev=[f"t{k}" for k in range(64)]
for lev in range(6):
    L.append(f"* tree level {lev+1}, code{lev}")
    nw,pw = P['tg'][lev]
    new=[]
    for j in range(len(prev)//2):
        out = "gate" if lev==5 else f"n{lev+1}_{j}"
        a,b = prev[2*j],prev[2*j+1]
        ng_n = max(1,int(nw/2)) if nw>2 else 1
        ng_p = max(1,int(pw/2)) if pw>2 else 1
        cm = None
        if j==0 and lev==0:
            cm = "transmission gates, the taps span 0.43 to 1.03 V; one size at every level keeps the tree's delay lowest"
        L.append(mos(f"xn{lev+1}_{2*j}",out,f"bit{lev}_b",a,"vss","nmos",nw,0.13,ng_n,cm))
        L.append(mos(f"xp{lev+1}_{2*j}",out,f"bit{lev}",a,"vdd","pmos",pw,0.13,ng_p))
        L.append(mos(f"xn{lev+1}_{2*j+1}",out,f"bit{lev}",b,"vss","nmos",nw,0.13,ng_n))
        L.append(mos(f"xp{lev+1}_{2*j+1}",out,f"bit{lev}_b",b,"vdd","pmos",pw,0.13,ng_p))
        new.append(out)
    prev=new
    L.append("")
L.append("* wire loads")
L.append("xcw1 tune vss cparasitic c=20f")
L.append("xcw2 gate vss cparasitic c=5f")
L.append("xcw3 ibias vss cparasitic c=5f")
L.append(".ends segloc_dac")
Path(P.get('out', Path(__file__).resolve().parent.parent / 'cells/segloc_dac.spice')).write_text("\n".join(L) + "\n")
