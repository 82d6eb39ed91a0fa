COUNT_MODULO = 64
TAG_DEPTH = 4
QUEUE_DEPTH = 64
UP_CLOCKS = 20
DOWN_CLOCKS = 625
OVERRANGE_CLOCKS = 4
FAST_CLOCKS = 3
GAP_MAX = 31
FAST_GAP_MAX = 7
IDLE_MODULO = 1024


class Controller:
    """The range rules of rtl/ctrl.sv at the clock level, for one release of RST_N.

    Ranges and tags are pin levels, 0 for range 1, as RSEL and RANGE give them.
    """

    def __init__(self, force=False, frange=0):
        self.force = bool(force)
        self.frange = int(frange)

        # event domain
        self.events = 0
        self.tags = [0] * TAG_DEPTH

        # reset and synchronisers
        self.reset_edges = 0
        self.gray_meta = 0
        self.gray_sync = 0
        self.ev_pipe = [0, 0]
        self.force_pipe = [0, 0]
        self.frange_pipe = [0, 0]
        self.seen = 0

        # rules
        self.range_register = 0
        self.range_before = 0
        self.high_count = 0
        self.periods = [0] * 4
        self.period_count = 0
        self.primed = False
        self.gap = 0
        self.idle = 0
        self.fast_gap = 0
        self.fast_primed = False
        self.previous_valid = False
        self.previous_fast = False

        # outputs
        self.restore = 0
        self.ovr = 0
        self.clear_pending = False
        self.queue = []
        self.evt = 0
        self.evt_range = 0

    @property
    def range(self):
        return self.frange if self.force else self.range_register

    def tag(self, early=False):
        # the range an EV edge records now; the copy of the range register is taken on the
        # falling clock edge, so an edge before it still sees the range of two edges back
        if self.force:
            return self.frange
        return self.range_before if early else self.range_register

    def clock(self, ev_level, events, tags=None):
        new = events - self.events
        if new < 0:
            raise ValueError("the event count went down")
        if tags is None:
            tags = [self.tag()] * new
        if len(tags) != new:
            raise ValueError(f"{new} new events but {len(tags)} tags")

        # event domain: each event writes its tag beside the count
        for tag in tags:
            self.tags[self.events % TAG_DEPTH] = int(tag)
            self.events += 1

        if self.reset_edges < 2:
            self.reset_edges += 1
            return
        self._rules()

        # synchronisers
        self.gray_sync = self.gray_meta
        self.gray_meta = self.events % COUNT_MODULO
        self.ev_pipe = [int(ev_level), self.ev_pipe[0]]
        self.force_pipe = [int(self.force), self.force_pipe[0]]
        self.frange_pipe = [int(self.frange), self.frange_pipe[0]]

    def _rules(self):
        ev_level = self.ev_pipe[1]
        forced = self.force_pipe[1]
        frange_level = self.frange_pipe[1]
        range_q = self.range_register

        # new events and the range of the last
        new_events = (self.gray_sync - self.seen) % COUNT_MODULO
        batch = new_events != 0
        integration_range = self.tags[(self.gray_sync - 1) % TAG_DEPTH]

        # overrange detector
        overrange = ev_level and self.high_count == OVERRANGE_CLOCKS - 1

        # up rule: several events in one clock give periods of zero
        range1_batch = batch and not forced and not range_q and not integration_range
        batch_size = min(new_events, 5)
        new_periods = batch_size if self.primed else batch_size - 1
        periods_next = list(self.periods)
        period_count_next = self.period_count
        up_rule = False
        if range1_batch:
            stamped = [0] * (batch_size - 1) + ([self.gap] if self.primed else [])
            periods_next = (stamped + self.periods)[:4]
            period_count_next = min(self.period_count + new_periods, 4)
            up_rule = period_count_next == 4 and sum(periods_next) <= UP_CLOCKS

        # down rule
        down_rule = (not forced and range_q and self.idle == DOWN_CLOCKS - 1
                     and not ev_level and not self.restore)

        # range register
        up_switch = not forced and not range_q and (up_rule or overrange)
        if forced:
            range_next = frange_level
        elif up_switch:
            range_next = 1
        elif down_rule:
            range_next = 0
        else:
            range_next = range_q
        range_change = range_next != range_q

        # fast range-2 periods, the latest and the one before it, each as (valid, fast)
        range2_batch = batch and range_q and integration_range
        gap_period = (self.fast_primed, self.fast_gap <= FAST_CLOCKS)
        if new_events > 1:
            latest = (True, True)
        else:
            latest = gap_period
        if new_events > 2:
            prior = (True, True)
        elif new_events == 2:
            prior = gap_period
        else:
            prior = (self.previous_valid, self.previous_fast)
        fast_set = range2_batch and latest == (True, True) and prior == (True, True)
        fast_clear = range2_batch and latest == (True, False) and prior == (True, False)

        # restore and overrange flag
        restore_next = int(overrange and not up_switch)
        if range_change:
            self.ovr, self.clear_pending = 0, False
        elif (overrange and range_q) or fast_set:
            self.ovr, self.clear_pending = 1, False
        elif self.clear_pending and not ev_level:
            self.ovr, self.clear_pending = 0, False
        elif self.ovr and fast_clear:
            self.clear_pending = True

        # event queue, one event out per clock
        room = QUEUE_DEPTH + 1 - len(self.queue)
        accepted = min(new_events, room)
        merged = self.queue + [self.tags[(self.seen + k) % TAG_DEPTH] for k in range(accepted)]
        self.evt = int(bool(merged))
        if merged:
            self.evt_range = merged[0]
            self.queue = merged[1:]

        # registers
        if range_change or forced:
            self.periods, self.period_count, self.primed, self.gap = [0] * 4, 0, False, 0
        elif range1_batch:
            self.periods, self.period_count, self.primed, self.gap = periods_next, period_count_next, True, 1
        elif self.gap != GAP_MAX:
            self.gap += 1

        if not range_q or forced or range_change or batch or ev_level or self.restore:
            self.idle = 0
        else:
            self.idle = (self.idle + 1) % IDLE_MODULO

        if range_change:
            self.fast_gap, self.fast_primed = 0, False
            self.previous_valid, self.previous_fast = False, False
        elif range2_batch:
            self.fast_gap, self.fast_primed = 1, True
            self.previous_valid, self.previous_fast = latest
        elif self.fast_gap != FAST_GAP_MAX:
            self.fast_gap += 1

        if not ev_level or overrange:
            self.high_count = 0
        else:
            self.high_count += 1

        self.restore = restore_next
        self.seen = self.gray_sync
        self.range_before = range_q
        self.range_register = int(range_next)
