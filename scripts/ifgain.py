#!/usr/bin/env python3
"""The model's IF rows: conversion gain from the coil emf to the IF, and the image response at the IF,
each read from the wrdata records of benches/model/rx_if.sp (transistors) and model_if.sp (model).

Each record holds time, the differential IF, time, the coil emf. The conversion gain is the IF at 5 MHz
over the emf at 123 MHz over 1 to 2 us, the chain bench's window. The image response is the IF at 5 MHz
with 113 MHz in over that with 123 MHz in, over 2 to 3 us, after the tank's own ringing has decayed.
"""
import math
import sys
from pathlib import Path

from fourier import read_wrdata, tone_amplitude

F_RF = 123e6
F_IMAGE = 113e6
F_IF = 5e6
EMF = 1e-6
EMF_TOLERANCE = 0.01
GAIN_WINDOW = (1e-6, 2e-6)
IMAGE_WINDOW = (2e-6, 3e-6)

# record names: each deck writes DECK_123e6.txt and DECK_113e6.txt in its run folder
RECORD_NAMES = {F_RF: "{deck}_123e6.txt", F_IMAGE: "{deck}_113e6.txt"}


class IfGainError(Exception):
    """Any failure to read an IF figure from the records."""


class RecordMissing(IfGainError):
    pass


class RecordGarbled(IfGainError):
    pass


class WindowNotCovered(IfGainError):
    pass


class NoTone(IfGainError):
    pass


class WrongEmf(IfGainError):
    pass


def records(folder, deck):
    """The 123 MHz and 113 MHz records that DECK wrote in folder."""
    folder = Path(folder)
    return tuple(folder / RECORD_NAMES[freq].format(deck=deck) for freq in (F_RF, F_IMAGE))


def read_record(path):
    """Time, IF and emf of one record."""
    try:
        time, (intermediate, emf) = read_wrdata(path, 2)
    except OSError as error:
        raise RecordMissing(f"{path}: {error.strerror or error}") from None
    except ValueError as error:
        raise RecordGarbled(str(error)) from None
    return time, intermediate, emf


def tone(path, time, value, freq, window, what):
    """Peak amplitude of the tone at freq over window; the record must cover it and hold the tone."""
    start, stop = window
    if time[0] > start or time[-1] < stop:
        raise WindowNotCovered(f"{path}: the record's {time[0]:g} to {time[-1]:g} s does not cover "
                               f"{start:g} to {stop:g} s")
    try:
        amplitude = tone_amplitude(time, value, freq, start, stop)
    except ValueError as error:
        raise IfGainError(f"{path}: {error}") from None
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise NoTone(f"{path}: the {what} at {freq / 1e6:g} MHz has amplitude {amplitude}")
    return amplitude


def if_over_emf(path, freq, window):
    """IF amplitude at 5 MHz and its ratio to the emf at freq, after checking the emf is the 1 uV asked for."""
    time, intermediate, emf = read_record(path)
    emf_amplitude = tone(path, time, emf, freq, window, "emf")
    if abs(emf_amplitude / EMF - 1) > EMF_TOLERANCE:
        raise WrongEmf(f"{path}: the emf at {freq / 1e6:g} MHz is {emf_amplitude * 1e6:.4g} uV, "
                       f"not {EMF * 1e6:g} uV")
    if_amplitude = tone(path, time, intermediate, F_IF, window, "IF")
    return if_amplitude, if_amplitude / emf_amplitude


def conversion_gain_db(record_rf):
    """IF at 5 MHz over the emf at 123 MHz, 1 to 2 us, in dB."""
    return 20 * math.log10(if_over_emf(record_rf, F_RF, GAIN_WINDOW)[1])


def image_db(record_rf, record_image):
    """IF at 5 MHz with 113 MHz in over that with 123 MHz in, 2 to 3 us, in dB."""
    wanted, _ = if_over_emf(record_rf, F_RF, IMAGE_WINDOW)
    image, _ = if_over_emf(record_image, F_IMAGE, IMAGE_WINDOW)
    return 20 * math.log10(image / wanted)


def figures(record_rf, record_image):
    return {"gain_db": conversion_gain_db(record_rf), "image_db": image_db(record_rf, record_image)}


def errors_db(model, transistors):
    """Model less transistors, in dB, for the conversion gain and the image response; each argument is
    the pair of records (123 MHz, 113 MHz)."""
    ours, theirs = figures(*model), figures(*transistors)
    return {"gain_error_db": ours["gain_db"] - theirs["gain_db"],
            "image_error_db": ours["image_db"] - theirs["image_db"]}


def main(argv):
    """ifgain.py MODEL_FOLDER TRANSISTOR_FOLDER: both decks' figures and the two errors."""
    if len(argv) != 3:
        sys.exit("usage: ifgain.py MODEL_FOLDER TRANSISTOR_FOLDER")
    try:
        model = records(argv[1], "model_if")
        transistors = records(argv[2], "rx_if")
        ours, theirs = figures(*model), figures(*transistors)
        errors = errors_db(model, transistors)
    except IfGainError as error:
        sys.exit(f"ifgain: {error}")
    print(f"transistor_if_gain_db = {theirs['gain_db']:.3f}")
    print(f"model_if_gain_db = {ours['gain_db']:.3f}")
    print(f"transistor_image_db = {theirs['image_db']:.3f}")
    print(f"model_image_db = {ours['image_db']:.3f}")
    print(f"if_gain_error_db = {errors['gain_error_db']:.3f}")
    print(f"image_error_db = {errors['image_error_db']:.3f}")


if __name__ == "__main__":
    main(sys.argv)
