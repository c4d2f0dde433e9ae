import os
import subprocess


def run(folder, name, text):
    """Start ngspice on one deck in folder, with the folder's .spiceinit and one thread."""
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish(started):
    """Return code, output and errors of each started run, by name."""
    done = {}
    for name, process in started.items():
        stdout, stderr = process.communicate()
        done[name] = (process.returncode, stdout, stderr)
    return done


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)
