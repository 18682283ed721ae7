from .base import DeckBuilder
from .c1 import LoopCapacitor
from .divider import Divider
from .gains import GainsAndKicks
from .pfd import PhaseDetector
from .preset import Preset
from .pumps import Pumps
from .ring import RingTuning
from .ripple import Ripple
from .standby import Standby
from .supply import Supply
from .vbp import VbpNode


class Blocks(RingTuning, GainsAndKicks, VbpNode, Pumps, PhaseDetector, LoopCapacitor, Divider, Preset, Standby,
             Supply, Ripple, DeckBuilder):
    """Every block measurement of one corner."""
