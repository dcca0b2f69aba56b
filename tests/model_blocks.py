"""Ideal blocks for the loop model's tests"""
import numpy as np

from garvane.blocks import Blocks


def ideal(vdd=0.7, pump_scale=1.0, reset_s=35e-12):
    """Blocks with straight tuning, flat pump currents, an ideal DAC and detector, and no skews."""
    vctrl = np.linspace(0.2, 0.5, 9)
    bands = 5.2e9 * 1.045 ** np.arange(16)
    codes = np.array([16, 24, 31])
    pump_v = np.linspace(0.15, 0.55, 9)
    pump = pump_scale * 3.125e-6 * (codes[:, None] + 1) * np.ones((1, pump_v.size))
    phases = np.array([-150, -50, -10, -1, 0, 1, 10, 50, 150]) * 1e-12
    weights = 2.0 ** np.arange(7)
    return Blocks(
        corner="ideal", vdd=vdd, temperature=25.0, rscale=1.0, cscale=1.0,
        filter_r=3.66e3, filter_c1=21.7e-12, filter_c2=0.905e-12,
        ring_vctrl=vctrl, ring_hz=bands[:, None] * (1 + 0.75 * (vctrl - 0.35))[None, :],
        pump_codes=codes, pump_vctrl=pump_v, pump_up_a=pump, pump_dn_a=pump.copy(),
        dac_codes=codes, dac_lsb_ratio=np.ones(3), dac_zero_lsb=np.zeros(3), dac_r0_lsb=np.full(3, 8.0),
        dac_offset_step_lsb=np.full(3, 0.5), dac_trim_low_pct=np.full(3, -33.0), dac_trim_high_pct=np.full(3, 36.0),
        dac_gain_vlow_pct=0.0, dac_gain_vhigh_pct=0.0,
        dac_bits_nominal=np.tile(weights, (3, 1)), dac_bits_seeds=np.tile(weights, (2, 3, 1)),
        dac_ratio_cold=1.0, dac_ratio_hot=1.0,
        pfd_phase_s=phases, pfd_up_s=reset_s + np.maximum(phases, 0), pfd_dn_s=reset_s + np.maximum(-phases, 0),
        bb_flip_s=np.zeros(2), bb_flip_seeds_s=np.zeros((2, 2)), divider_delay_s=20e-12, delta_nominal_s=0.0, delta_seeds_s=np.zeros(4),
        pump_pulse_up=1.0, pump_pulse_dn=1.0, vctrl_load_f=0.0)
