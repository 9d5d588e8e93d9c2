from .mos import draw_mos
from .tech import RuleError
