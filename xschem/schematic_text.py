"""Types out label-style xschem schematics from device lists written per cell."""
import os
import sys
HDR="v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
class S:
    def __init__(s,title):
        s.lines=[HDR.rstrip('\n')]; s.n=0; s.y=0; s.col=0
        s.lines.append("T {%s} -300 -400 0 0 0.4 0.4 {}"%title)
        s.lines.append("T {Typed out by xschem/%s; edit that script, not this file} -300 -440 0 0 0.2 0.2 {}"%os.path.basename(sys.argv[0]))
        s.py=-360
    def lab(s,x,y,net,flip):
        s.n+=1; s.lines.append("C {lab_pin.sym} %g %g 0 %d {name=l%d lab=%s}"%(x,y,flip,s.n,net))
    def pin(s,kind,net):
        s.n+=1; s.lines.append("C {%spin.sym} -300 %d 0 0 {name=p%d lab=%s}"%(kind,s.py,s.n,net)); s.py+=20
    def pos(s):
        x=s.col*500; y=s.y; s.y+=110
        if s.y>1500: s.y=0; s.col+=1
        return x,y
    def section(s,text):
        x,y=s.pos(); s.lines.append("T {%s} %d %d 0 0 0.3 0.3 {}"%(text,x-20,y))
    def mos(s,typ,name,d,g,src,b,w,l,comment,ng=1,m=1):
        x,y=s.pos(); y+=40
        s.lines.append("C {sg13g2_pr/sg13_lv_%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=%d model=sg13_lv_%s spiceprefix=X}"%(typ,x,y,name,l,w,ng,m,typ))
        if typ=='nmos': s.lab(x+20,y-30,d,1); s.lab(x+20,y+30,src,1)
        else: s.lab(x+20,y-30,src,1); s.lab(x+20,y+30,d,1)
        s.lab(x-20,y,g,0); s.lab(x+20,y,b,1)
        if comment: s.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}"%(comment,x+60,y-20))
    def two(s,sym,name,p,mm,params,comment):
        x,y=s.pos(); y+=40
        s.lines.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s %s}"%(sym,x,y,name,params))
        s.lab(x,y-30,p,1); s.lab(x,y+30,mm,1)
        if comment: s.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}"%(comment,x+40,y-20))
    def cpara(s,name,net,gnd,c,comment):
        s.two('cap_cpara',name,net,gnd,"model=cparasitic C=%s spiceprefix=X"%c,comment)
    def cmim(s,name,p,mm,w,l,comment):
        s.two('cap_cmim',name,p,mm,"model=cap_cmim w=%s l=%s m=1 spiceprefix=X"%(w,l),comment)
    def rhigh(s,name,p,mm,w,l,b,comment):
        s.two('rhigh',name,p,mm,"w=%s l=%s model=rhigh body=VSSA spiceprefix=X b=%d m=1"%(w,l,b),comment)
    def rppd(s,name,p,mm,w,l,b,comment):
        s.two('rppd',name,p,mm,"w=%s l=%s model=rppd body=VSSA spiceprefix=X b=%d m=1"%(w,l,b),comment)
    def write(s,path):
        open(path,'w').write('\n'.join(s.lines)+'\n')
