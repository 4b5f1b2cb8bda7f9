import sys

from exs import cli
from exs.synth.report import main

sys.exit(cli.run("synth", main, sys.argv[1:]))
