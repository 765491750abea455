from .loop import DutyLoop, Plant, Sample, lock_duty, lock_vd, sampled_level
from .params import PRESET_DUTIES, Corner, ParamError, from_dict, load
