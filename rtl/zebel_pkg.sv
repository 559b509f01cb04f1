package zebel_pkg;

  // code widths
  localparam int BAND_BITS = 4;
  localparam int FINE_BITS = 6;
  localparam int TRIM_BITS = 7;
  localparam int PI_BITS = 6;
  localparam int BAND_MAX = 15;
  localparam int FINE_MAX = 63;
  localparam int TRIM_MAX = 127;
  localparam int TRIM_NEUTRAL = 64;

  // start at minimum delay
  localparam int START_CYCLES = 16;
  localparam int START_BAND = 0;

  // duty-cycle trim, successive approximation on cmp_high
  // The top bits are searched at the start setting, then an offset in a
  // window centred on that result in the lock band.
  localparam int TRIM_CYCLES_PER_BIT = 16;
  localparam int START_TRIM_BITS = 3;
  localparam int LOCK_TRIM_BITS = 6;

  // band search at fine 63
  localparam int BAND_SETTLE_CYCLES = 4;
  localparam int BAND_DECISIONS = 4;
  localparam int BAND_LATE_VOTES = 3;

  // fine search, the first decision of each bit skipped
  localparam int FINE_CYCLES_PER_BIT = 4;
  localparam int FINE_SKIP_CYCLES = 1;

  // acquisition, in updates
  localparam int ACQUIRE_UPDATES = 8;
  localparam int END_UPDATES = 2;

  // lock detection, in updates
  localparam int LOCK_WINDOW = 16;
  localparam int LOCK_REVERSALS = 4;

  // locked gear
  localparam int LOCKED_DEPTH = 4096;
  localparam int RELOCK_STEPS = 8;
  localparam int LOSS_PATTERNS = 2;

  // A run of one decision over three full accumulators is longer than a
  // standing lock (one) or a slow drift at a code crossing (two) can make,
  // so the fast gear takes over. Lock held, the fast gear must then reverse
  // within one band's codes, or lock is lost.
  localparam int STEADY_STEPS = 3;
  localparam int WALK_UPDATES = 64;

  // duty tracking
  localparam int TRACK_CYCLES = 64;

  // line monitor synchroniser
  localparam int LINE_SYNC_STAGES = 2;

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    START       = 4'd1,
    ACQUIRE     = 4'd2,
    LOCK_DETECT = 4'd3,
    LOCKED      = 4'd4,
    TRIM        = 4'd5,
    BAND_SEARCH = 4'd6,
    FINE_SEARCH = 4'd7,
    LOCK_TRIM   = 4'd8,
    HOP         = 4'd9,
    FAIL        = 4'd10,
    BAND_CHECK  = 4'd11
  } state_t;

  // register addresses
  localparam logic [2:0] ADDR_CTRL    = 3'd0;
  localparam logic [2:0] ADDR_STATUS  = 3'd1;
  localparam logic [2:0] ADDR_BAND    = 3'd2;
  localparam logic [2:0] ADDR_FINE    = 3'd3;
  localparam logic [2:0] ADDR_TRIM    = 3'd4;
  localparam logic [2:0] ADDR_PI      = 3'd5;
  localparam logic [2:0] ADDR_EVENTS  = 3'd6;
  localparam logic [2:0] ADDR_OVERLAP = 3'd7;

  // CTRL bits
  localparam int CTRL_ENABLE    = 0;
  localparam int CTRL_PRESET    = 1;
  localparam int CTRL_DCC_TRACK = 2;
  localparam int CTRL_HOLD      = 3;
  localparam int CTRL_RESTART   = 4;

endpackage
