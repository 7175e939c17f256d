import math

import numpy as np
import pytest

from helpers import core_z_matrix
from metia import model

CORE = model.Core(r_f=13e3, c_f=80e-15, g_m=5e-3, r_o=3e3, c_in=1.5e-12, c_out=0.6e-12)


# CORE

def test_core_dc_is_the_shunt_feedback_formula():
    a = CORE.g_m * CORE.r_o
    assert CORE.loop_gain == pytest.approx(15.0)
    assert CORE.z_dc() == pytest.approx((a * 13e3 - 3e3) / (1 + a))
    assert abs(complex(CORE.z(1.0))) == pytest.approx(CORE.z_dc(), rel=1e-9)


def test_core_transimpedance_is_the_two_port_z21():
    frequency = np.geomspace(1e3, 1e9, 25)
    assert np.abs(CORE.z(frequency)) == pytest.approx(np.abs(core_z_matrix(CORE, frequency)[:, 1, 0]), rel=1e-9)


def test_core_one_pole_limit():
    # no output or feedback capacitance: one pole at G_f (G_o + g_m) / (C_in (G_o + G_f))
    core = model.Core(r_f=10e3, c_f=0.0, g_m=4e-3, r_o=5e3, c_in=1e-12, c_out=0.0)
    g_f, g_o = 1 / core.r_f, 1 / core.r_o
    pole = g_f * (g_o + core.g_m) / (core.c_in * (g_o + g_f)) / (2 * math.pi)
    ratio = abs(complex(core.z(pole))) / core.z_dc()
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_core_open_loop_poles():
    assert CORE.input_pole_hz() == pytest.approx(1 / (2 * math.pi * 13e3 * 1.5e-12))
    assert CORE.output_pole_hz() == pytest.approx(1 / (2 * math.pi * (13e3 * 3e3 / 16e3) * 0.6e-12))


def test_photodiode_capacitance_moves_the_input_only():
    bigger = CORE.with_photodiode(2e-12)
    assert bigger.c_in == pytest.approx(CORE.c_in + 1e-12)
    assert bigger.c_out == CORE.c_out
    assert abs(complex(bigger.z(100e6))) < abs(complex(CORE.z(100e6)))


def test_core_from_ports_recovers_every_parameter():
    frequency = np.geomspace(10e3, 1e9, 121)
    found = model.core_from_ports(frequency, core_z_matrix(CORE, frequency))
    for name in ("r_f", "c_f", "g_m", "r_o", "c_in", "c_out"):
        assert getattr(found, name) == pytest.approx(getattr(CORE, name), rel=1e-6), name


def test_core_from_ports_with_ports_swapped_fails():
    frequency = np.geomspace(10e3, 1e9, 121)
    swapped = core_z_matrix(CORE, frequency)[:, ::-1, ::-1]
    with pytest.raises(model.ModelError):
        model.core_from_ports(frequency, swapped)


def test_core_from_ports_needs_its_frequencies():
    frequency = np.geomspace(1e6, 1e9, 61)
    with pytest.raises(model.ModelError, match="no sweep point"):
        model.core_from_ports(frequency, core_z_matrix(CORE, frequency))


def test_core_from_ports_refuses_wrong_shape():
    frequency = np.geomspace(10e3, 1e9, 121)
    with pytest.raises(model.ModelError, match="shape"):
        model.core_from_ports(frequency, core_z_matrix(CORE, frequency)[:-1])


# GAIN STAGES

def test_stage_recovers_gain_and_pole():
    frequency = np.geomspace(10e3, 1e9, 121)
    stage = model.Stage(gain=1.98, pole_hz=470e6)
    found = model.stage_from_transfer(frequency, stage.h(frequency))
    assert found.gain == pytest.approx(1.98, rel=1e-6)
    assert found.pole_hz == pytest.approx(470e6, rel=1e-4)


def test_stage_with_rising_phase_fails():
    frequency = np.geomspace(10e3, 1e9, 121)
    rising = 2.0 * (1 + 1j * frequency / 300e6)
    with pytest.raises(model.ModelError, match="no pole"):
        model.stage_from_transfer(frequency, rising)


# CHANNEL

def channel(sens=CORE, over=None):
    over = over or model.Core(r_f=2.34e3, c_f=125e-15, g_m=1.35e-3, r_o=2.1e3, c_in=1.2e-12, c_out=0.67e-12)
    quiet = model.CoreNoise(0.0, 0.0, 0.0)
    return model.Channel(
        ranges={"sens": model.Range(sens, quiet), "over": model.Range(over, quiet)},
        postamp=model.Stage(2.0, 500e6), outbuf=model.Stage(0.87, 1.5e9),
        postamp_noise=model.VoltageNoise(0.0, 0.0), outbuf_noise=model.VoltageNoise(0.0, 0.0), celsius=27.0)


def test_channel_is_the_product_of_its_blocks():
    frequency = np.array([1e6, 50e6])
    chain = channel()
    product = CORE.z(frequency) * 2.0 / (1 + 1j * frequency / 500e6) * 0.87 / (1 + 1j * frequency / 1.5e9)
    assert chain.z("sens", frequency) == pytest.approx(product, rel=1e-12)


def test_channel_ranges_are_not_swapped():
    chain = channel()
    assert 20 * math.log10(chain.z_reference("sens")) == pytest.approx(
        20 * math.log10(CORE.z_dc() * 2.0 * 0.87), abs=0.01)
    assert chain.z_reference("over") < chain.z_reference("sens") / 5


def test_channel_bandwidth_of_one_pole():
    # a core with one pole and ideal stages: the -3 dB point is that pole
    core = model.Core(r_f=10e3, c_f=0.0, g_m=4e-3, r_o=5e3, c_in=1e-12, c_out=0.0)
    g_f, g_o = 1 / core.r_f, 1 / core.r_o
    pole = g_f * (g_o + core.g_m) / (core.c_in * (g_o + g_f)) / (2 * math.pi)
    chain = model.Channel(
        ranges={"sens": model.Range(core, model.CoreNoise(0, 0, 0))}, postamp=model.Stage(2.0, 1e15),
        outbuf=model.Stage(1.0, 1e15), postamp_noise=model.VoltageNoise(0, 0),
        outbuf_noise=model.VoltageNoise(0, 0), celsius=27.0)
    assert chain.bandwidth_hz("sens") == pytest.approx(pole, rel=1e-4)
    assert chain.bandwidth_hz("sens", photodiode=3e-12) == pytest.approx(pole / 3, rel=1e-3)


# NOISE

def test_feedback_resistors_noise():
    expected = 2 * 4 * model.BOLTZMANN * 300.0 / 13e3
    assert model.feedback_noise(CORE, 300.0 - model.ZERO_CELSIUS) == pytest.approx(expected)


def test_core_noise_fit_recovers_its_terms():
    truth = model.CoreNoise(flicker=5e-20, excess=1e-25, voltage=1e-17)
    frequency = np.geomspace(1e3, 50e6, 48)
    density = np.sqrt(truth.density(CORE, frequency, 27.0))
    found = model.core_noise_from_spectrum(CORE, frequency, density, 27.0)
    assert found.flicker == pytest.approx(5e-20, rel=1e-3)
    assert found.excess == pytest.approx(1e-25, rel=1e-3)
    assert found.voltage == pytest.approx(1e-17, rel=1e-3)


def test_voltage_noise_fit_recovers_its_terms():
    truth = model.VoltageNoise(flicker=3e-13, white=5e-17)
    frequency = np.geomspace(1e3, 50e6, 48)
    found = model.voltage_noise_from_spectrum(frequency, np.sqrt(truth.density(frequency)))
    assert found.flicker == pytest.approx(3e-13, rel=1e-3)
    assert found.white == pytest.approx(5e-17, rel=1e-3)


@pytest.mark.parametrize("density", [[1e-12, 0.0, 1e-12], [1e-12, float("nan"), 1e-12], [1e-12, 1e-12]])
def test_unusable_spectrum_fails(density):
    with pytest.raises(model.ModelError):
        model.voltage_noise_from_spectrum(np.geomspace(1e3, 1e6, len(density)), density)


def test_white_noise_integrates_over_the_band():
    chain = channel()
    white = model.CoreNoise(flicker=0.0, excess=1e-24, voltage=0.0)
    core = model.Core(r_f=1e15, c_f=0.0, g_m=5e-3, r_o=3e3, c_in=1e-12, c_out=0.6e-12)
    chain = model.Channel(ranges={"sens": model.Range(core, white)}, postamp=chain.postamp, outbuf=chain.outbuf,
                          postamp_noise=model.VoltageNoise(0, 0), outbuf_noise=model.VoltageNoise(0, 0),
                          celsius=27.0)
    assert chain.noise_rms("sens") == pytest.approx(math.sqrt(1e-24 * (50e6 - 1e3)), rel=1e-3)


def test_later_stages_are_divided_by_the_gain_before_them():
    base = channel()
    noisy = model.Channel(ranges=base.ranges, postamp=base.postamp, outbuf=base.outbuf,
                          postamp_noise=model.VoltageNoise(0, 1e-16), outbuf_noise=model.VoltageNoise(0, 1e-16),
                          celsius=27.0)
    density = noisy.noise_density("sens", np.array([1e3]))[0]
    z_core = CORE.z_dc()
    assert density == pytest.approx(1e-16 / z_core ** 2 + 1e-16 / (z_core * 2.0) ** 2, rel=1e-4)


# COMPRESSION

def test_rapp_law_small_and_large_signal():
    law = model.Compression(gain=2.0, saturation=0.6, smoothness=2.0)
    assert law.y(1e-6) == pytest.approx(2e-6, rel=1e-9)
    assert law.y(100.0) == pytest.approx(0.6, rel=1e-6)
    assert law.y(-100.0) == pytest.approx(-0.6, rel=1e-6)


def test_compression_fit_recovers_the_law():
    truth = model.Compression(gain=1200.0, saturation=0.35, smoothness=3.0)
    current = np.linspace(0, 400e-6, 81)
    found = model.compression_from_transfer(current, truth.y(current))
    assert found.gain == pytest.approx(1200.0, rel=1e-3)
    assert found.saturation == pytest.approx(0.35, rel=1e-3)
    assert found.smoothness == pytest.approx(3.0, rel=1e-2)


def test_compression_fit_stops_at_the_fold():
    current = np.linspace(0, 600e-6, 121)
    folded = np.where(current < 300e-6, 1200.0 * current, 0.36 - 1500.0 * (current - 300e-6))
    found = model.compression_from_transfer(current, folded)
    assert found.gain == pytest.approx(1200.0, rel=0.02)
    assert found.y(200e-6) == pytest.approx(0.24, rel=0.02)


@pytest.mark.parametrize("x, y", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0]),                          # too short
    ([0.1, 0.2, 0.3, 0.4, 0.5, 0.6], [0, 1, 2, 3, 4, 5]),         # not from 0
    ([0, 1, 2, 3, 4, 5], [0, -1, -2, -3, -4, -5]),                # falls from the start
])
def test_unusable_transfer_fails(x, y):
    with pytest.raises(model.ModelError):
        model.compression_from_transfer(x, y)


def test_full_scale_of_one_law_is_its_1db_point():
    # y / (g x) = (1 + r^(2p))^(-1/(2p)) = 10^(-1/20) at r = g x / y_sat
    law = model.Compression(gain=1200.0, saturation=0.36, smoothness=2.0)
    ideal = model.Compression(gain=1.0, saturation=1e9, smoothness=2.0)
    r = (10 ** (2 * 2.0 / 20) - 1) ** (1 / (2 * 2.0))
    large = model.LargeSignal(core=law, postamp=ideal, outbuf=ideal)
    assert large.full_scale() == pytest.approx(r * 0.36 / 1200.0, rel=1e-6)
    assert large.compression_db(large.full_scale()) == pytest.approx(1.0, abs=1e-6)


def test_full_scale_takes_the_earlier_compressor_in_either_order():
    # a core that compresses early then a soft post amplifier, and the other way round
    early = model.Compression(gain=1000.0, saturation=0.2, smoothness=2.0)
    late = model.Compression(gain=1000.0, saturation=0.4, smoothness=2.0)
    soft = model.Compression(gain=1.0, saturation=0.2, smoothness=2.0)
    hard = model.Compression(gain=1.0, saturation=0.4, smoothness=2.0)
    linear = model.Compression(gain=1.0, saturation=1e9, smoothness=2.0)
    core_first = model.LargeSignal(core=early, postamp=hard, outbuf=linear)
    postamp_first = model.LargeSignal(core=late, postamp=soft, outbuf=linear)
    assert core_first.full_scale() < model.LargeSignal(core=early, postamp=linear, outbuf=linear).full_scale()
    assert postamp_first.full_scale() < model.LargeSignal(core=late, postamp=linear, outbuf=linear).full_scale()
    linear_core = model.Compression(gain=1000.0, saturation=1e9, smoothness=2.0)
    assert postamp_first.full_scale() < model.LargeSignal(core=linear_core, postamp=soft, outbuf=linear).full_scale()


def test_no_compression_fails():
    linear = model.Compression(gain=1.0, saturation=1e9, smoothness=2.0)
    with pytest.raises(model.ModelError, match="stays under"):
        model.LargeSignal(core=linear, postamp=linear, outbuf=linear).full_scale()


def test_dynamic_range():
    assert model.dynamic_range_db(200e-6, 20e-9) == pytest.approx(80.0)
    with pytest.raises(model.ModelError):
        model.dynamic_range_db(200e-6, 0.0)


# OFFSET

def test_pair_sigma_of_one_square_micron():
    device = model.Device(width=1e-6, length=1e-6, g_m=1e-3, i_d=1e-4)
    assert model.pair_sigma(device, 1e-3, 0.0) == pytest.approx(math.sqrt(2) * 1e-3)
    assert model.pair_sigma(device, 0.0, 0.01) == pytest.approx(math.sqrt(2) * 0.01 * 0.1)


def test_sigma_falls_with_the_root_of_the_area():
    small = model.Device(width=1e-6, length=1e-6, g_m=1e-3, i_d=1e-4)
    large = model.Device(width=4e-6, length=1e-6, g_m=1e-3, i_d=1e-4)
    assert model.pair_sigma(large, 1e-3, 0.01) == pytest.approx(model.pair_sigma(small, 1e-3, 0.01) / 2)
    assert model.current_sigma(large, 1e-3, 0.01) == pytest.approx(model.current_sigma(small, 1e-3, 0.01) / 2)
    assert model.resistor_sigma(4e-6, 1e-6, 0.015) == pytest.approx(math.sqrt(2) * 0.015 / 2)


def budget(**changes):
    device = model.Device(width=100e-6, length=1e-6, g_m=5e-3, i_d=3e-4)
    parts = dict(core_pair=device, core_load=device, core_tail=device, postamp_pair=device,
                 postamp_tail=device, postamp_bleed=model.Device(100e-6, 1e-6, 1e-3, 1e-4),
                 postamp_load=(4e-6, 17e-6), postamp_load_drop=0.3, postamp_degeneration=550.0,
                 follower=device, sink=device, nmos=model.Mismatch(3.9e-3, 0.005),
                 pmos=model.Mismatch(2.2e-3, 0.0033), resistor=0.015)
    parts.update(changes)
    return model.OffsetBudget(**parts)


def test_offset_grows_with_a_smaller_pair():
    chain = channel()
    small = model.Device(width=10e-6, length=0.5e-6, g_m=5e-3, i_d=3e-4)
    assert model.offset_sigma(chain, "sens", budget(core_pair=small)) > model.offset_sigma(chain, "sens", budget())


def test_core_tails_count_in_the_overload_range_only():
    chain = channel()
    wide = model.Device(width=100e-6, length=1e-6, g_m=5e-3, i_d=3e-4)
    narrow = model.Device(width=1e-6, length=1e-6, g_m=5e-3, i_d=3e-4)
    assert model.offset_sigma(chain, "sens", budget(core_tail=narrow)) == pytest.approx(
        model.offset_sigma(chain, "sens", budget(core_tail=wide)))
    assert model.offset_sigma(chain, "over", budget(core_tail=narrow)) > model.offset_sigma(
        chain, "over", budget(core_tail=wide))


def test_core_degeneration_from_the_two_transconductances():
    chain = channel()
    assert model.core_degeneration(chain) == pytest.approx(2 * (1 / 1.35e-3 - 1 / 5e-3))


# AMBIENT-LIGHT LOOP

def test_high_pass_corner_of_a_known_loop():
    loop = model.AmbientLoop(g_int=4e-8, c_int=40e-12, g_src=0.5e-3)
    assert loop.high_pass_hz(20e3) == pytest.approx(20e3 * 4e-8 * 0.5e-3 / (2 * math.pi * 40e-12))
    assert loop.high_pass_hz(-20e3) == loop.high_pass_hz(20e3)
    assert model.AmbientLoop(8e-8, 40e-12, 0.5e-3).high_pass_hz(20e3) == pytest.approx(2 * loop.high_pass_hz(20e3))


@pytest.mark.parametrize("reverse", [False, True])
def test_source_gate_and_gm_at_the_ambient(reverse):
    gate = np.linspace(0.0, 1.2, 1201)
    current = 1e-3 * np.clip(0.9 - gate, 0, None) ** 2
    if reverse:
        gate, current = gate[::-1], current[::-1]
    voltage, g_m = model.source_at(gate, current, 50e-6)
    expected = 0.9 - math.sqrt(0.05)
    assert voltage == pytest.approx(expected, abs=1e-3)
    assert g_m == pytest.approx(2e-3 * math.sqrt(0.05), rel=0.01)


def test_source_sweep_that_misses_the_ambient_fails():
    gate = np.linspace(0.0, 1.2, 121)
    with pytest.raises(model.ModelError, match="not 50"):
        model.source_at(gate, 1e-6 * np.clip(0.9 - gate, 0, None), 50e-6)
    with pytest.raises(model.ModelError, match="monotonic"):
        model.source_at(gate, 1e-4 * np.sin(gate * 5) + 1e-4, 50e-6)


def test_integrator_from_ac_runs():
    frequency = np.geomspace(1, 100e3, 51)
    g_int, c_int = model.integrator_from_ac(frequency, np.full(51, -4e-8 + 0j), 2j * math.pi * frequency * 40e-12 + 1e-9)
    assert g_int == pytest.approx(4e-8)
    assert c_int == pytest.approx(40e-12, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.integrator_from_ac(frequency, np.zeros(51, dtype=complex), 2j * math.pi * frequency * 40e-12)
