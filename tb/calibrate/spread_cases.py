# ----------------------------------------------------------------------
# spread_cases.py  dies across the pump's offset spread, every N
# ----------------------------------------------------------------------

import cocotb

from calibrate_cases import START_PHASE_S, START_VCTRL_V, offset_lock

SPREAD_SIGMAS = (-3.0, -2.0, -1.0, 1.0, 2.0, 3.0)


def spread_name(ndiv, sigmas):
    return f"spread_{'plus' if sigmas > 0 else 'minus'}{abs(sigmas):g}_n{ndiv}"


def spread_case(ndiv, sigmas):
    async def case(dut):
        index = ndiv - 20
        await offset_lock(dut, spread_name(ndiv, sigmas), ndiv, 1 if sigmas > 0 else -1, sigmas=abs(sigmas),
                          comparator_sigmas=0.0, start_vctrl=START_VCTRL_V[index % 3],
                          start_phase_s=START_PHASE_S[index // 3 % 3])
    return cocotb.test(name=spread_name(ndiv, sigmas))(case)


for _ndiv in range(20, 29):
    for _sigmas in SPREAD_SIGMAS:
        globals()[spread_name(_ndiv, _sigmas)] = spread_case(_ndiv, _sigmas)
