"""The LNA in ngspice held to the cascade of the tool's own two-port models, as a whole and block by block.

The cascade proof sets ngspice's S21, S11 and S22 of the whole LNA beside the scikit-rf cascade of the
model's blocks from 50 to 70 GHz. The Friis proof takes each block's available gain and noise factor at the
impedance it really sees in the cascade and adds them up by Friis, against the NF of a .noise run of the
whole LNA, both referred to 290 K. Where a block's output resistance is negative, its gain is Haus and Adler's
exchangeable gain and the next block's factor their extended noise factor, for which Friis holds as it is.
Both run at every corner on the committed design.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.network import a2s, cascade_list

from . import bench, cascade, design, instance_noise, lna_bench, output, pool, rf, schematic, size, stage_model
from .errors import ErinfError

ROOT = Path(__file__).resolve().parents[2]
DESIGN_DIR = ROOT / "design" / "lna"
OUT = Path("build/proof")
CORNERS = ("typ", "fast", "slow", "fast_hot")
FRIIS_TOLERANCE_DB = 0.3
CASCADE_TOLERANCE_DB = {"s21_db": 0.5, "s11_db": 1.0, "s22_db": 1.0}
FIGURES = {"s21_db": (1, 0), "s11_db": (0, 0), "s22_db": (1, 1)}
LABELS = {"s21_db": "S21", "s11_db": "S11", "s22_db": "S22"}
# on the stages' own 0.25 GHz grid; the table is printed every PRINT_STEP_HZ
BAND_HZ = (50e9, 70e9, 81)
PRINT_STEP_HZ = 1e9
# the blocks multiply back to the cascade, and Friis over them gives its NF, to rounding
SPLIT_TOLERANCE = 1e-9


# Friis

def friis(stages):
    """Noise factor of a chain of stages given as (available gain, noise factor), both as ratios.

    A negative gain is an exchangeable gain: the sign of a stage's source resistance is the product of the signs of
    the gains before it, from a positive source, and only a stage with a negative one may have an extended noise
    factor below 1.
    """
    stages = list(stages)
    if not stages:
        raise ErinfError("Friis needs at least one stage")
    total, gain, source_positive = 0.0, 1.0, True
    for index, stage in enumerate(stages, 1):
        try:
            stage_gain, factor = (float(value) for value in stage)
        except (TypeError, ValueError):
            raise ErinfError(f"stage {index} is not a pair of available gain and noise factor") from None
        if not (math.isfinite(stage_gain) and math.isfinite(factor)):
            raise ErinfError(f"stage {index}: gain {stage_gain} and noise factor {factor} are not both finite")
        if stage_gain == 0:
            raise ErinfError(f"stage {index}: available gain {stage_gain} is zero")
        if factor < 1 and source_positive:
            raise ErinfError(f"stage {index}: noise factor {factor} is below 1 from a positive source resistance")
        source_positive = (stage_gain > 0) == source_positive
        total += factor if index == 1 else (factor - 1) / gain
        gain *= stage_gain
    return total


def available(a, z_source):
    """Available gain of a two-port with chain matrix a from a source of z_source, and its output impedance.

    Where the source or the output resistance is negative this is the exchangeable gain (Haus and Adler, Circuit
    Theory of Linear Noisy Networks, chapter 3), the same ratio of exchangeable powers, negative when one of the
    two resistances is.
    """
    (a11, a12), (a21, a22) = a
    if not (np.isfinite(z_source) and z_source.real != 0):
        raise ErinfError(f"a source of {z_source:.4g} ohm has no resistance, so no exchangeable power")
    z_out = (a22 * z_source + a12) / (a21 * z_source + a11)
    if not (np.isfinite(z_out) and z_out.real != 0):
        raise ErinfError(f"the output impedance {z_out:.4g} ohm has no resistance, so no exchangeable gain")
    return float(z_source.real / (abs(a11 + a21 * z_source) ** 2 * z_out.real)), complex(z_out)


@dataclass(frozen=True)
class Block:
    name: str
    gain: float
    factor: float
    z_source: complex


@dataclass(frozen=True)
class FriisProof:
    corner: str
    blocks: tuple
    friis_db: float
    noise_db: float
    f_hz: float = lna_bench.F_DESIGN

    def __post_init__(self):
        for name in ("friis_db", "noise_db"):
            if not math.isfinite(getattr(self, name)):
                raise ErinfError(f"{self.corner}: the Friis proof's {name} is {getattr(self, name)}")

    @property
    def difference(self):
        return self.friis_db - self.noise_db

    @property
    def passed(self):
        return abs(self.difference) <= FRIIS_TOLERANCE_DB

    def lines(self):
        rows = [f"Friis at {self.corner}, {self.f_hz / 1e9:g} GHz, noise factors referred to 290 K:",
                f"  {'block':<12}{'Ga (dB)':>9}{'F (dB)':>9}   Zs seen (ohm)"]
        for block in self.blocks:
            z = block.z_source
            # an exchangeable gain below 0 and an extended factor below 1 print as ratios
            gain = f"{rf.power_db(block.gain):>9.2f}" if block.gain > 0 else f"{block.gain:>8.3g}x"
            factor = f"{rf.factor_db(block.factor):>9.3f}" if block.factor >= 1 else f"{block.factor:>8.3g}x"
            rows.append(f"  {block.name:<12}{gain}{factor}   {z.real:.1f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.1f}")
        verdict = "within" if self.passed else "NOT within"
        rows.append(f"  NF by Friis {self.friis_db:.3f} dB, from .noise {self.noise_db:.3f} dB: "
                    f"{self.difference:+.3f} dB, {verdict} {FRIIS_TOLERANCE_DB:g} dB")
        return rows


def friis_proof(model, lengths, noise_db):
    """Friis over the model's blocks at its design frequency, beside the NF (290 K) of .noise.

    Each block's noise is taken at the circuit temperature T and its source at 290 K, so its factor is
    1 + (F_T - 1) T / 290 K of the factor F_T with the source at T, the referral that .noise gets as a whole.
    """
    parts = model.split(lengths)
    whole = model.cascade(lengths)
    joined = cascade.chain(*(piece for _, piece in parts))
    for ours, theirs in zip(joined, whole):
        if not np.allclose(ours, theirs, rtol=SPLIT_TOLERANCE, atol=SPLIT_TOLERANCE * np.max(np.abs(theirs))):
            raise ErinfError(f"{model.name}: the blocks do not multiply back to the cascade")

    at = model.at_f
    z = complex(cascade.Z0)
    blocks = []
    for name, (a, c) in parts:
        try:
            gain, z_out = available(a[at], z)
        except ErinfError as err:
            raise ErinfError(f"{model.name}: {name}: {err}") from None
        blocks.append(Block(name, gain, float(cascade.noise_factor(c[[at]], z)[0]), z))
        z = z_out
    factor = friis((block.gain, block.factor) for block in blocks)
    own = cascade.noise_factor(whole[1][[at]])[0]
    if not math.isclose(factor, own, rel_tol=SPLIT_TOLERANCE):
        raise ErinfError(f"{model.name}: Friis over the blocks gives F {factor:.6g}, the cascade {own:.6g}")
    return FriisProof(model.name, tuple(blocks), rf.factor_db(factor), float(noise_db), float(model.f[at]))


# the cascade against ngspice

def band_control(band=BAND_HZ):
    low, high, points = band
    return "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"sp lin {points} {low:.9g} {high:.9g} 0",
        f"wrdata band.txt {' '.join(lna_bench.VECTORS)}",
    ])


def simulate_band(folder, header_lines, views, bench_path, band=BAND_HZ):
    """Frequencies and S-matrices of the LNA on the band, from the sp bench's deck."""
    folder = Path(folder)
    bench.run(lna_bench.deck(bench_path, header_lines, views, band_control(band)), folder, ())
    f, s = lna_bench.read_s(folder / "band.txt")
    expected = np.linspace(*band)
    if len(f) != len(expected) or not np.allclose(f, expected, rtol=stage_model.F_TOLERANCE, atol=0):
        raise ErinfError(f"{folder}: band.txt holds {len(f)} frequencies, not the {len(expected)} asked for")
    return expected, s


def scikit_cascade(model, lengths, f):
    """S-matrices at f of the model's blocks joined by scikit-rf."""
    frequency = skrf.Frequency.from_f(model.f, unit="hz")
    joined = cascade_list([skrf.Network(frequency=frequency, s=a2s(a, cascade.Z0), z0=cascade.Z0, name=name)
                           for name, (a, _) in model.split(lengths)])
    at = []
    for value in f:
        index = int(np.argmin(np.abs(model.f - value)))
        if abs(model.f[index] - value) > stage_model.F_TOLERANCE * value:
            raise ErinfError(f"{model.name}: the stages were not swept at {value / 1e9:g} GHz")
        at.append(index)
    return joined.s[at]


def db(s, figure):
    row, column = FIGURES[figure]
    return 20 * np.log10(np.abs(s[:, row, column]))


@dataclass(frozen=True)
class CascadeProof:
    corner: str
    f: np.ndarray
    spice: np.ndarray
    ours: np.ndarray
    f_design: float = lna_bench.F_DESIGN

    def __post_init__(self):
        f = np.asarray(self.f, dtype=float)
        if f.ndim != 1 or len(f) == 0 or np.asarray(self.spice).shape != (len(f), 2, 2) \
                or np.asarray(self.ours).shape != (len(f), 2, 2):
            raise ErinfError(f"{self.corner}: the cascade proof needs one 2 x 2 S-matrix a frequency from each side")
        for side in (self.spice, self.ours):
            if not np.all(np.isfinite(side)) or np.any(np.abs(np.asarray(side)[:, [1, 0, 1], [0, 0, 1]]) == 0):
                raise ErinfError(f"{self.corner}: an S-parameter of the cascade proof is not finite or is 0")
        if not np.any(np.isclose(f, self.f_design, rtol=stage_model.F_TOLERANCE, atol=0)):
            raise ErinfError(f"{self.corner}: the band holds no point at {self.f_design / 1e9:g} GHz")

    @property
    def at_design(self):
        return int(np.argmin(np.abs(np.asarray(self.f) - self.f_design)))

    def differences(self):
        """The cascade less ngspice at the design frequency, in dB, by figure."""
        return {figure: float(db(self.ours, figure)[self.at_design] - db(self.spice, figure)[self.at_design])
                for figure in FIGURES}

    def worst(self):
        """The largest gap over the band, by figure: (dB, Hz)."""
        found = {}
        for figure in FIGURES:
            gap = np.abs(db(self.ours, figure) - db(self.spice, figure))
            found[figure] = (float(gap.max()), float(np.asarray(self.f)[np.argmax(gap)]))
        return found

    @property
    def passed(self):
        return all(abs(gap) <= CASCADE_TOLERANCE_DB[figure] for figure, gap in self.differences().items())

    def lines(self, step=PRINT_STEP_HZ):
        f = np.asarray(self.f)
        rows = [f"cascade against ngspice at {self.corner}, dB:",
                f"  {'f (GHz)':>8}" + "".join(f"{label:>10}{'':>10}" for label in LABELS.values()),
                f"  {'':>8}" + "".join(f"{'ngspice':>10}{'cascade':>10}" for _ in FIGURES)]
        shown = np.isclose(np.round(f / step) * step, f, rtol=0, atol=stage_model.F_TOLERANCE * f.max())
        columns = [(db(self.spice, figure), db(self.ours, figure)) for figure in FIGURES]
        for index in np.flatnonzero(shown):
            rows.append(f"  {f[index] / 1e9:>8.1f}" + "".join(f"{theirs[index]:>10.2f}{ours[index]:>10.2f}"
                                                             for theirs, ours in columns))
        gaps = self.differences()
        worst = self.worst()
        for figure, label in LABELS.items():
            verdict = "within" if abs(gaps[figure]) <= CASCADE_TOLERANCE_DB[figure] else "NOT within"
            gap, where = worst[figure]
            rows.append(f"  {label} at {self.f_design / 1e9:g} GHz: cascade {gaps[figure]:+.3f} dB from ngspice, "
                        f"{verdict} {CASCADE_TOLERANCE_DB[figure]:g} dB; largest gap {gap:.3f} dB at "
                        f"{where / 1e9:g} GHz")
        return rows


def cascade_proof(model, lengths, f, spice):
    """ngspice's S-matrices of the LNA at f beside the scikit-rf cascade of the model's blocks."""
    return CascadeProof(model.name, np.asarray(f, dtype=float), np.asarray(spice),
                        scikit_cascade(model, lengths, f), model.f[model.at_f])


# both proofs on the committed design

@dataclass
class Proofs:
    cascade: dict
    friis: dict
    fom: dict | None = None

    def failures(self):
        failed = []
        for name, proof in self.cascade.items():
            if not proof.passed:
                gaps = ", ".join(f"{LABELS[figure]} {gap:+.2f} dB" for figure, gap in proof.differences().items())
                failed.append(f"cascade at {name} ({gaps})")
        failed += [f"Friis at {name} ({proof.friis_db:.3f} against {proof.noise_db:.3f} dB)"
                   for name, proof in self.friis.items() if not proof.passed]
        return failed


def run(corners=CORNERS, out=OUT, workers=2, design_dir=DESIGN_DIR, views=None, f=lna_bench.F_DESIGN):
    """Both proofs at every corner on the committed design, printed; an ErinfError names any that fails."""
    point = design.load(Path(design_dir) / "lna.toml")
    views = views or lna_bench.Views.built()
    schematic.check_devices(point, views.sim, views.lvs)
    known = bench.corners()
    benches = Path(design_dir) / "benches"
    jobs = [(kind, name) for name in corners for kind in ("band", "noise")]
    if "typ" in corners:
        jobs.append(("dc", "typ"))

    # the runs' folders are the only files written; the proofs are judged once they are in place
    with output.folder(out) as stage:
        measured = cascade.characterise(point.devices, corners, stage / "stages", f, None, workers)

        def one(job):
            kind, name = job
            corner = known[name]
            header = size.own_header(corner, corner["vdd"])
            if kind == "band":
                return simulate_band(stage / f"band_{name}", header, views, benches / "lna_sp.sp")
            if kind == "noise":
                return instance_noise.measure(stage / f"noise_{name}", header, views, benches / "lna_noise.sp", f)
            return lna_bench.dc_figures(stage / f"dc_{name}", header, views, benches / "lna_dc.sp")

        results = dict(zip(jobs, pool.run_all(jobs, one, workers, label="proofs")))
    lengths = cascade.lengths_of(point.devices)
    proofs = Proofs({}, {})
    for name in corners:
        model = cascade.Model(point.devices, measured[name], f)
        band_f, band_s = results[("band", name)]
        proofs.cascade[name] = cascade_proof(model, lengths, band_f, band_s)
        proofs.friis[name] = friis_proof(model, lengths, results[("noise", name)].nf_db())
        print("\n".join(proofs.cascade[name].lines() + proofs.friis[name].lines()), flush=True)

    if "typ" in corners:
        typical = proofs.cascade["typ"]
        gain_db = float(db(typical.spice, "s21_db")[typical.at_design])
        low, high = rf.band_3db(typical.f / 1e9, db(typical.spice, "s21_db"))
        nf_db = proofs.friis["typ"].noise_db
        power_mw = results[("dc", "typ")]["power_mw"]
        proofs.fom = {"gain_db": gain_db, "bw_ghz": high - low, "low_ghz": low, "high_ghz": high, "nf_db": nf_db,
                      "pd_mw": power_mw, "fom": rf.fom(gain_db, high - low, nf_db, power_mw)}
        print(f"FOM at typ from ngspice: S21 {gain_db:.2f} dB, 3 dB band {low:.2f} to {high:.2f} GHz "
              f"({high - low:.2f} GHz), NF {nf_db:.2f} dB (290 K), {power_mw:.2f} mW: "
              f"{proofs.fom['fom']:.2f} GHz/mW")

    failed = proofs.failures()
    if failed:
        raise ErinfError(f"proofs failed: {'; '.join(failed)}")
    return proofs


if __name__ == "__main__":
    try:
        run()
    except ErinfError as err:
        raise SystemExit(f"erinf: {err}") from None
