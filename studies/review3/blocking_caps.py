# Blocking capacitor kinds in the switched tank
from tank import *
# place the high band at 4.9 GHz for ideal large blocking caps, then load the taps as a MOS cap does
def fit_ct(**kw):
    lo,hi=0.2e-12,3e-12
    for _ in range(40):
        c=(lo+hi)/2
        m=[f for f,g in modes('on',Ct=c,fmin=3e9,fmax=8e9,n=800,**kw)]
        if m and m[-1]>4.9e9: lo=c
        else: hi=c
    return c
print('MIM reference, switch-off loading from the switch only')
for Cb in (8e-12,32e-12,48e-12,1e-9):
    ct=fit_ct(Cb=Cb)
    print(' Cb %5.0f pF Ct %.3f pF on'%(Cb*1e12,ct*1e12), [(round(f/1e9,2), round(g*1e3,2)) for f,g in modes('on',Ct=ct,Cb=Cb,fmax=20e9)],
          'off', [(round(f/1e9,2), round(g*1e3,2)) for f,g in modes('off',Ct=ct,Cb=Cb,fmax=20e9)])
print('NMOS blocking cap (12.0 fF/um2 on; off: 0.90 tap-body, 0.82 series, 0.375 bottom per um2)')
for Cb in (8e-12,32e-12,48e-12):
    A=Cb/12.0e-15
    ct=fit_ct(Cb=Cb, Cbot=1.64e-15*A)
    off=modes('off',Ct=ct,Cb=0.82e-15*A,Ctap=0.90e-15*A,Cbot=0.375e-15*A,fmax=20e9)
    print(' Cb %5.0f pF area %5.0f um2 Ct %.3f pF on'%(Cb*1e12,A,ct*1e12), [(round(f/1e9,2), round(g*1e3,2)) for f,g in modes('on',Ct=ct,Cb=Cb,Cbot=1.64e-15*A,fmax=20e9)],
          'off', [(round(f/1e9,2), round(g*1e3,2)) for f,g in off])
