"""The project's limits and model constants, in one place.

Limits are the specification's (chardrift: architecture, sections 6 and 8); nothing else in the
package restates them.
"""

RMS_LIMIT_PCT = 10.0        # CET map against the trap reference: RMS of relative error, per mission
MV_LIMIT = 1.0              # every trace point, and every shift in a CET-driven view (mV)
MODEL_LIMIT_K = 398.15      # 125 C: the kit's device models are not qualified above
EXTRAPOLATION_NOTE = ("the trap model's Arrhenius scaling is used past the device models' 125 C "
                      "(a mission phase is above 398.15 K)")


def extrapolated(mission):
    """Whether a mission has a phase above the device models' 125 C."""
    return any(p.temperature_K > MODEL_LIMIT_K for p in mission.phases)


def stress_note(traps_voltage_V, vdd):
    """The note of an aged view whose corner supply differs from the trap set's stress voltage
    (`TrapSet.stress_voltage_V`); None where they agree."""
    stress = abs(traps_voltage_V)
    if abs(vdd - stress) <= 1e-9:
        return None
    verb = "overstate" if vdd < stress else "understate"
    return (f"the shifts are the mission's at its {stress:g} V stress; at this corner's {vdd:g} V supply they "
            f"{verb} the stress, because the trap set has no voltage scaling")
