# switched-coil tank, nodal solve with ideal elements
import numpy as np
Lo, Li, k = 2.19e-9, 1.22e-9, 0.6
def build(Qc=12.0, kaa=0.5, kbb=0.5):
    La = Lo/(2*(1+kaa)); Lb = Li/(2*(1+kbb))
    M = k*np.sqrt(Lo*Li); kab = M/(4*np.sqrt(La*Lb))
    L = np.diag([La, Lb, Lb, La]).astype(float)
    L[0,3]=L[3,0]=kaa*La; L[1,2]=L[2,1]=kbb*Lb
    for i in (0,3):
        for j in (1,2):
            L[i,j]=L[j,i]=kab*np.sqrt(La*Lb)
    R = np.diag(np.diag(L))*2*np.pi*5e9/Qc
    return L, R
# nodes: 0 OUTP 1 TP 2 CT 3 TN 4 OUTN 5 SP 6 SN
def zport(f, state, Cb=8e-12, Ct=0.754e-12, Rpar=2000.0, Ron=1.43, Cnode_on=0.41e-12,
          Cnode_off=0.22e-12, Rbias=20e3, Qc=12.0, Ctap=0.0, Cbot=0.0, Lsw=0.0):
    L, R = build(Qc)
    w = 2*np.pi*f
    A = np.zeros((7,4))
    for b,(n1,n2) in enumerate([(0,1),(1,2),(2,3),(3,4)]):
        A[n1,b]+=1; A[n2,b]-=1
    Y = A @ np.linalg.inv(R+1j*w*L) @ A.T
    Y = Y.astype(complex)
    def g(n,y): Y[n,n]+=y
    def br(a,b,y):
        Y[a,a]+=y; Y[b,b]+=y; Y[a,b]-=y; Y[b,a]-=y
    Y[2,2] += 1e6  # CT on VDD
    # tank cap and loss, per side to ground
    for n in (0,4):
        g(n, 1j*w*2*Ct + 2/Rpar)
    # blocking caps with bottom plate on the switch side, tap lead cap
    for t,s in ((1,5),(3,6)):
        br(t,s, 1/(1/(1j*w*Cb)+1j*w*Lsw/2))
        g(s, 1j*w*Cbot + 1/Rbias)
        g(t, 1j*w*Ctap)
    if state=='on':
        br(5,6,1/Ron); g(5,1j*w*Cnode_on); g(6,1j*w*Cnode_on)
    else:
        g(5,1j*w*Cnode_off); g(6,1j*w*Cnode_off)
    I = np.zeros(7,complex); I[0]=1; I[4]=-1
    V = np.linalg.solve(Y,I)
    return V[0]-V[4]
def modes(state, fmin=0.5e9, fmax=15e9, n=6000, **kw):
    fs = np.linspace(fmin,fmax,n)
    y = np.array([1/zport(f,state,**kw) for f in fs])
    out=[]
    for i in range(n-1):
        # parallel resonance: Im Y crosses from negative (inductive) to positive
        if y[i].imag<0<=y[i+1].imag:
            t = -y[i].imag/(y[i+1].imag-y[i].imag)
            out.append((fs[i]+t*(fs[i+1]-fs[i]), y[i].real+t*(y[i+1].real-y[i].real)))
    return out
if __name__=='__main__':
    for st in ('on','off'):
        print(st, [(round(f/1e9,3), round(g*1e3,2)) for f,g in modes(st)])
