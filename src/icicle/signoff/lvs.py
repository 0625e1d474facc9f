class LvsReport: pass
def lvs(*a, **k): raise NotImplementedError
