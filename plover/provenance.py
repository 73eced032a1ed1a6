from plover.liberty.writer import fingerprint


# A run is named by what was run and the sources it ran on. No commit or date is written, so a
# report made again from unchanged sources comes out byte for byte the same.
def run_line(command):
    return f"`{command}` at source fingerprint {fingerprint()}"
