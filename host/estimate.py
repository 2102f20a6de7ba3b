# ---------------------------------------------------------------------------
# estimate.py    host reading of IM3 from the sampler's record
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# Keep BLAS to one thread: several estimates share the machine with the
# simulator, and the matrix-vector products gain nothing from threads.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import numpy as np

from lfsr import dither_codes

MAGIC          = "bhavi-record"
VERSION        = "1"
KINDS          = ("bits", "analog")
HEADER_LIMIT   = 4096
MIN_LENGTH     = 1 << 16

COARSE_LENGTH  = 1 << 20
CHUNK_LENGTH   = 1 << 20
MIN_CHUNKS     = 16
BAND           = (0.10, 0.45)
PEAK_GUARD     = 32
PEAK_MARGIN    = 10.0
SETTLED_BINS   = 0.001
MAX_PASSES     = 4
RESOLVED_POWER = 1e-7

# Thresholds u(c) = (255 - 2 c) / 256 in units of the dither full scale
THRESHOLD = ((255.0 - 2.0 * np.arange(256)) / 256.0).astype(np.float32)


class RecordError(Exception):
    pass


class EstimateError(Exception):
    pass


@dataclass
class Record:
    path:     Path
    kind:     str
    length:   int
    clock_hz: float
    seed:     int | None
    offset:   int
    packed:   np.ndarray | None


# ---------------------------------------------------------------------------
# Record reading
# ---------------------------------------------------------------------------
def _parse_header(line):
    tokens = line.split()
    if len(tokens) < 3 or tokens[0] != MAGIC:
        raise RecordError(f"not a {MAGIC} file (header starts {line[:24]!r})")
    if tokens[1] != VERSION:
        raise RecordError(f"record version {tokens[1]!r} is not {VERSION}")
    if tokens[2] not in KINDS:
        raise RecordError(f"record kind {tokens[2]!r} is neither bits nor analog")

    fields = {}
    for token in tokens[3:]:
        name, equals, value = token.partition("=")
        if not equals or not name:
            raise RecordError(f"header field {token!r} is not name=value")
        if name in fields:
            raise RecordError(f"header field {name} given twice")
        fields[name] = value
    return tokens[2], fields


def _field(fields, name, convert, meaning):
    if name not in fields:
        raise RecordError(f"header lacks {name}")
    try:
        return convert(fields[name])
    except ValueError:
        raise RecordError(f"header field {name}={fields[name]} is not {meaning}") from None


def read_record(path):
    # Header line
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            head = handle.read(HEADER_LIMIT)
    except OSError as error:
        raise RecordError(f"cannot read: {error.strerror}") from None
    if not head:
        raise RecordError("file is empty")
    end = head.find(b"\n")
    if end < 0:
        raise RecordError(f"no header line ended by a newline in the first {HEADER_LIMIT} bytes")
    try:
        line = head[:end].decode("ascii")
    except UnicodeDecodeError:
        raise RecordError("header line is not ASCII") from None

    kind, fields = _parse_header(line)
    length = _field(fields, "length", int, "an integer")
    clock_hz = _field(fields, "clock_hz", float, "a number")
    seed = _field(fields, "seed", lambda text: int(text, 16), "hexadecimal") if kind == "bits" else None
    if length < MIN_LENGTH:
        raise RecordError(f"length {length} is under the minimum {MIN_LENGTH}")
    if not (math.isfinite(clock_hz) and clock_hz > 0.0):
        raise RecordError(f"clock_hz {clock_hz} is not a positive frequency")
    if seed is not None and not 0 < seed < 1 << 31:
        raise RecordError(f"seed {seed:#x} is not a nonzero 31-bit value")

    # Payload size
    offset = end + 1
    expected = (length + 7) // 8 if kind == "bits" else 4 * length
    payload = path.stat().st_size - offset
    if payload != expected:
        word = "short" if payload < expected else "long"
        raise RecordError(f"payload of {payload} bytes is too {word}: length={length} needs {expected}")

    packed = None
    if kind == "bits":
        packed = np.fromfile(path, dtype=np.uint8, offset=offset)
        if packed.size != expected:
            raise RecordError(f"payload changed while reading ({packed.size} of {expected} bytes)")
        if length % 8 and packed[-1] & (0xFF >> (length % 8)):
            raise RecordError("padding bits after the last sample are not zero")

    return Record(path, kind, length, clock_hz, seed, offset, packed)


# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------
# A bits record gives y = s + u(code), the subtractive-dither estimate of
# v_if / A, whose variance is 1/3 whatever the IF. An analog record gives
# the IF in volts. Chunks start on multiples of eight samples, so that
# each begins on a byte of the packed decisions.
def _samples(record, codes, start, count):
    # Decisions less the dither thresholds
    if record.kind == "bits":
        bits = np.unpackbits(record.packed[start // 8:(start + count + 7) // 8], count=count)
        values = THRESHOLD[codes[start:start + count]]
        values += bits.astype(np.float32) * np.float32(2.0)
        values -= np.float32(1.0)
        return values

    # IF samples read one chunk at a time
    with open(record.path, "rb") as handle:
        handle.seek(record.offset + 4 * start)
        values = np.fromfile(handle, dtype="<f4", count=count).astype(np.float32, copy=False)
    if values.size != count:
        raise RecordError(f"payload ends at sample {start + values.size} while reading")
    if not np.all(np.isfinite(values)):
        bad = start + int(np.flatnonzero(~np.isfinite(values))[0])
        raise RecordError(f"sample {bad} is not a finite number")
    return values


# ---------------------------------------------------------------------------
# Coarse lines
# ---------------------------------------------------------------------------
def _coarse_tones(record, codes, length):
    # Hann-windowed spectrum of the first samples
    window = np.hanning(length).astype(np.float32)
    spectrum = np.abs(np.fft.rfft(_samples(record, codes, 0, length) * window))

    low = math.ceil(BAND[0] * length)
    high = math.floor(BAND[1] * length)
    band = spectrum[low:high + 1].copy()
    floor = float(np.median(band))

    # Two strongest lines in the band
    peaks = []
    for _ in range(2):
        index = int(np.argmax(band))
        if band[index] <= PEAK_MARGIN * floor:
            raise EstimateError(f"only {len(peaks)} tone(s) stand {20 * math.log10(PEAK_MARGIN):.0f} dB "
                                f"above the spectrum between {BAND[0]} and {BAND[1]} of the clock")
        peaks.append(low + index)
        band[max(0, index - PEAK_GUARD):index + PEAK_GUARD + 1] = 0.0

    # Parabola through the log magnitudes of the peak and its neighbours
    tones = []
    for peak in sorted(peaks):
        left, centre, right = np.log(spectrum[peak - 1:peak + 2].astype(np.float64))
        shift = 0.5 * (left - right) / (left - 2.0 * centre + right)
        tones.append((peak + shift) * record.clock_hz / length)
    return tones


# ---------------------------------------------------------------------------
# Line sums
# ---------------------------------------------------------------------------
# For each chunk j and line frequency f the sum Z[j, f] of y[n] e^(-i 2 pi
# f n / clock) over the chunk, with n counted from the start of the record.
# One table of cosines and sines per chunk length is reused for every chunk
# by turning each chunk's sum by the phase of its first sample.
def _line_sums(record, codes, frequencies, chunk):
    # Cosine and sine table of one chunk
    cycles = np.asarray(frequencies, dtype=np.float64) / record.clock_hz
    table = np.empty((2 * cycles.size, chunk), dtype=np.float32)
    for i, cycle in enumerate(cycles):
        angle = 2.0 * np.pi * cycle * np.arange(chunk, dtype=np.float64)
        table[i] = np.cos(angle)
        table[cycles.size + i] = np.sin(angle)

    # Chunk sums turned to the record start
    starts = np.arange(0, record.length, chunk)
    lengths = np.minimum(chunk, record.length - starts)
    sums = np.empty((starts.size, cycles.size), dtype=np.complex128)
    total = 0.0
    square = 0.0
    for j, (start, count) in enumerate(zip(starts, lengths)):
        values = _samples(record, codes, int(start), int(count))
        products = (table[:, :count] @ values).astype(np.float64)
        turn = np.exp(-2j * np.pi * np.mod(cycles * float(start), 1.0))
        sums[j] = turn * (products[:cycles.size] - 1j * products[cycles.size:])
        total += float(np.sum(values, dtype=np.float64))
        square += float(np.dot(values, values))

    centres = starts + (lengths - 1) / 2.0
    return sums, centres, lengths, total, square


# A tone at f0 + d turns its chunk sums at f0 by 2 pi d / clock per
# sample. The mean turn between neighbouring full chunks gives this slope
# without unwrapping any phase, and a fit of what is left refines it.
def _frequency_correction(sums, centres, lengths, chunk, clock_hz):
    full = lengths == chunk
    pairs = full[1:] & full[:-1]
    slope = np.angle(np.sum(sums[1:][pairs] * np.conj(sums[:-1][pairs]))) / chunk

    # Weighted fit of the residual phases
    turned = sums * np.exp(-1j * slope * centres)
    residual = np.angle(turned * np.conj(np.sum(turned)))
    weight = lengths.astype(np.float64)
    middle = np.sum(weight * centres) / np.sum(weight)
    slope += (np.sum(weight * (centres - middle) * residual)
              / np.sum(weight * (centres - middle) ** 2))
    return slope * clock_hz / (2.0 * np.pi)


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------
def estimate(record):
    codes = dither_codes(record.seed, record.length) if record.kind == "bits" else None

    # Coarse spectrum and chunk lengths
    coarse = min(COARSE_LENGTH, 1 << (record.length.bit_length() - 1))
    chunk = min(CHUNK_LENGTH, coarse, 1 << ((record.length // MIN_CHUNKS).bit_length() - 1))
    bin_hz = record.clock_hz / record.length
    low, high = _coarse_tones(record, codes, coarse)

    # -----------------------------------------------------------------------
    # Refinement on the full record
    # -----------------------------------------------------------------------
    # The rectangular window of the whole record suffices: in a full record
    # the nearest line to any measured one is about a million bins away,
    # where it leaks at most 1 / (pi 1e6) of its amplitude, 70 dB under a
    # product at -60 dBc. Passes repeat until the tones move by less than a
    # thousandth of a bin, which costs under 2e-5 of a product's amplitude.
    for _ in range(MAX_PASSES):
        lines = (low, high, 2.0 * low - high, 2.0 * high - low)
        sums, centres, lengths, total, square = _line_sums(record, codes, lines, chunk)
        moves = [_frequency_correction(sums[:, i], centres, lengths, chunk, record.clock_hz)
                 for i in (0, 1)]
        if max(abs(move) for move in moves) < SETTLED_BINS * bin_hz:
            break
        low, high = low + moves[0], high + moves[1]
    else:
        raise EstimateError(f"tone frequencies still move by {max(map(abs, moves)):.3g} Hz "
                            f"after {MAX_PASSES} passes")

    # Complex amplitudes and IM3
    spectrum = np.sum(sums, axis=0)
    amplitudes = 2.0 * np.abs(spectrum) / record.length
    phases = np.angle(spectrum)

    tone_power = float(np.mean(amplitudes[:2] ** 2))
    product_power = float(np.mean(amplitudes[2:] ** 2))
    if product_power <= 0.0:
        raise EstimateError("both products are exactly zero")

    # -----------------------------------------------------------------------
    # Noise floor of one record bin
    # -----------------------------------------------------------------------
    # Whatever the four lines and the mean leave is taken as white noise.
    # The float32 sums resolve it only to about 1e-7 of the tone power, so
    # it is held at that level or above.
    mean = total / record.length
    residual = square / record.length - mean ** 2 - float(np.sum(amplitudes ** 2)) / 2.0
    residual = max(residual, RESOLVED_POWER * tone_power)
    noise_floor = 4.0 * residual / record.length

    return {
        "clock_hz":               record.clock_hz,
        "length":                 record.length,
        "tone_low_hz":            lines[0],
        "tone_high_hz":           lines[1],
        "tone_low":               float(amplitudes[0]),
        "tone_high":              float(amplitudes[1]),
        "product_low_hz":         lines[2],
        "product_high_hz":        lines[3],
        "product_low":            float(amplitudes[2]),
        "product_high":           float(amplitudes[3]),
        "im3_dbc":                10.0 * math.log10(product_power / tone_power),
        "tone_low_phase_rad":     float(phases[0]),
        "tone_high_phase_rad":    float(phases[1]),
        "product_low_phase_rad":  float(phases[2]),
        "product_high_phase_rad": float(phases[3]),
        "noise_floor_dbc":        10.0 * math.log10(noise_floor / tone_power),
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
FORMATS = {
    "clock_hz": "{:.1f}", "length": "{:d}",
    "tone_low_hz": "{:.6f}", "tone_high_hz": "{:.6f}",
    "product_low_hz": "{:.6f}", "product_high_hz": "{:.6f}",
    "im3_dbc": "{:.3f}", "noise_floor_dbc": "{:.3f}",
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="estimate.py",
                                     description="IM3 of the two IF tones in a sampler record")
    parser.add_argument("record", help="bits or analog record file")
    parser.add_argument("--json", action="store_true", help="print one JSON object")
    arguments = parser.parse_args(argv)

    try:
        result = estimate(read_record(arguments.record))
    except (RecordError, EstimateError) as error:
        print(f"estimate.py: {arguments.record}: {error}", file=sys.stderr)
        return 1

    if arguments.json:
        print(json.dumps(result))
    else:
        for name, value in result.items():
            print(f"{name} = {FORMATS.get(name, '{:.9g}').format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
