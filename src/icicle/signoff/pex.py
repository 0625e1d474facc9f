def pex(*a, **k): raise NotImplementedError
