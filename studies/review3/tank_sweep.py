# Tank capacitance sweep with NMOS blocking capacitors
from tank import *
from blocking_caps import fit_ct
Cb=48e-12; A=Cb/12.0e-15
ct=fit_ct(Cb=Cb, Cbot=1.64e-15*A)
for scale in (0.8,0.9,1.0,1.1,1.2):
    c=ct*scale
    on=modes('on',Ct=c,Cb=Cb,Cbot=1.64e-15*A,fmax=20e9)
    off=modes('off',Ct=c,Cb=0.82e-15*A,Ctap=0.90e-15*A,Cbot=0.375e-15*A,fmax=20e9)
    print('Ct x%.1f'%scale,'on',[(round(f/1e9,2), round(g*1e3,2)) for f,g in on],'off',[(round(f/1e9,2), round(g*1e3,2)) for f,g in off])
