export DESIGN_NAME = tavlok_ctrl
export DIE_AREA  = 0 0 10 20
export CORE_AREA = 1 1 9 19
