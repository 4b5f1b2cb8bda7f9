import sys

from exs.synth.report import main

sys.exit(main())
