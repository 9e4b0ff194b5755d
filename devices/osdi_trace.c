#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/* The model library that this wrapper stands in for, given at compile time (-DTARGET="path"). It
   publishes the same descriptors with eval wrapped, and prints every evaluation whose node voltages
   leave +-OSDI_TRACE_VMAX (10 V unless set) or whose residuals or Jacobian entries are not finite. */

typedef struct {
    char *name;
    char *units;
    char *residual_units;
    uint32_t resist_residual_off;
    uint32_t react_residual_off;
    uint32_t resist_limit_rhs_off;
    uint32_t react_limit_rhs_off;
    _Bool is_flow;
} Node;

typedef struct {
    void *paras[4];
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;

/* the descriptor of OSDI 0.4 up to the fields read here */
typedef struct {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    Node *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *access;
    void *setup_model;
    void *setup_instance;
    uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
    void *load_noise;
    void *load_residual_resist;
    void *load_residual_react;
    void *load_limit_rhs_resist;
    void *load_limit_rhs_react;
    void *load_spice_rhs_dc;
    void *load_spice_rhs_tran;
    void *load_jacobian_resist;
    void *load_jacobian_react;
    void *load_jacobian_tran;
    void *given_flag_model;
    void *given_flag_instance;
    uint32_t num_resistive_jacobian_entries;
    uint32_t num_reactive_jacobian_entries;
    void (*write_jacobian_array_resist)(void *inst, void *model, double *destination);
} Descriptor;

typedef struct {
    char *name;
    uint32_t num_args;
    void *func_ptr;
} LimFunction;

typedef struct {
    uint32_t kind;
    char *name;
} Handle;

#define CALC_RESIST_RESIDUAL 1u
#define CALC_RESIST_JACOBIAN 4u
#define MAX_DESCRIPTORS 8
#define TABLE_BYTES 65536

uint32_t OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS, OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN, OSDI_DISCIPLINES_LEN, OSDI_ATTRIBUTES_LEN, OSDI_LIM_TABLE_LEN;
_Alignas(16) char OSDI_DESCRIPTORS[TABLE_BYTES];
_Alignas(16) char OSDI_NATURES[TABLE_BYTES];
_Alignas(16) char OSDI_DISCIPLINES[TABLE_BYTES];
_Alignas(16) char OSDI_ATTRIBUTES[TABLE_BYTES];
LimFunction OSDI_LIM_TABLE[32];
void *osdi_log;

static void *library;
static void **target_log;
static LimFunction *target_limits;
static uint32_t (*target_eval[MAX_DESCRIPTORS])(void *, void *, void *, SimInfo *);
static double vmax = 10.0;
static long printed, limit = 200000;
static unsigned long evaluations;

static void *find(const char *name, int needed)
{
    void *symbol = dlsym(library, name);
    if (!symbol && needed) {
        fprintf(stderr, "osdi_trace: %s has no %s\n", TARGET, name);
        exit(1);
    }
    return symbol;
}

static void copy_table(const char *name, const char *length, uint32_t *count, char *destination, size_t element)
{
    uint32_t *found = find(length, 0);
    *count = found ? *found : 0;
    if (!found)
        return;
    if ((size_t)*count * element > TABLE_BYTES) {
        fprintf(stderr, "osdi_trace: %s is too long\n", name);
        exit(1);
    }
    memcpy(destination, find(name, 1), (size_t)*count * element);
}

static void forward(void)
{
    if (target_log)
        *target_log = osdi_log;
    for (uint32_t index = 0; target_limits && index < OSDI_LIM_TABLE_LEN; index++)
        target_limits[index].func_ptr = OSDI_LIM_TABLE[index].func_ptr;
}

static uint32_t traced(int which, void *handle, void *inst, void *model, SimInfo *info)
{
    forward();
    uint32_t result = target_eval[which](handle, inst, model, info);
    evaluations++;
    if (printed >= limit)
        return result;

    Descriptor *descriptor = (Descriptor *)(OSDI_DESCRIPTORS + (size_t)which * OSDI_DESCRIPTOR_SIZE);
    uint32_t *mapping = (uint32_t *)((char *)inst + descriptor->node_mapping_offset);
    int wide = 0, bad_residual = 0, bad_jacobian = 0;
    for (uint32_t node = 0; node < descriptor->num_nodes; node++) {
        double voltage = info->prev_solve[mapping[node]];
        if (!isfinite(voltage) || fabs(voltage) > vmax)
            wide = 1;
        uint32_t offset = descriptor->nodes[node].resist_residual_off;
        if ((info->flags & CALC_RESIST_RESIDUAL) && offset != UINT32_MAX && !isfinite(*(double *)((char *)inst + offset)))
            bad_residual = 1;
    }
    if ((info->flags & CALC_RESIST_JACOBIAN) && descriptor->write_jacobian_array_resist) {
        uint32_t count = descriptor->num_resistive_jacobian_entries;
        double *values = calloc(count ? count : 1, sizeof(double));
        descriptor->write_jacobian_array_resist(inst, model, values);
        for (uint32_t entry = 0; entry < count; entry++)
            if (!isfinite(values[entry]))
                bad_jacobian = 1;
        free(values);
    }
    if (!wide && !bad_residual && !bad_jacobian)
        return result;

    printed++;
    fprintf(stderr, "osdi_trace eval %lu t=%.9e %s flags=%#x%s%s%s:", evaluations, info->abstime,
            handle ? ((Handle *)handle)->name : "?", info->flags, wide ? " wide" : "",
            bad_residual ? " residual" : "", bad_jacobian ? " jacobian" : "");
    for (uint32_t node = 0; node < descriptor->num_nodes; node++) {
        uint32_t offset = descriptor->nodes[node].resist_residual_off;
        double residual = offset != UINT32_MAX ? *(double *)((char *)inst + offset) : 0.0;
        fprintf(stderr, " %s=%.4g(%.3g)", descriptor->nodes[node].name, info->prev_solve[mapping[node]], residual);
    }
    fputc('\n', stderr);
    return result;
}

#define WRAP(n) static uint32_t eval##n(void *h, void *i, void *m, SimInfo *s) { return traced(n, h, i, m, s); }
WRAP(0) WRAP(1) WRAP(2) WRAP(3) WRAP(4) WRAP(5) WRAP(6) WRAP(7)
static uint32_t (*wrappers[MAX_DESCRIPTORS])(void *, void *, void *, SimInfo *) = {
    eval0, eval1, eval2, eval3, eval4, eval5, eval6, eval7};

__attribute__((constructor)) static void load(void)
{
    library = dlopen(TARGET, RTLD_NOW | RTLD_LOCAL);
    if (!library) {
        fprintf(stderr, "osdi_trace: %s\n", dlerror());
        exit(1);
    }
    if (getenv("OSDI_TRACE_VMAX"))
        vmax = atof(getenv("OSDI_TRACE_VMAX"));
    if (getenv("OSDI_TRACE_LINES"))
        limit = atol(getenv("OSDI_TRACE_LINES"));

    OSDI_VERSION_MAJOR = *(uint32_t *)find("OSDI_VERSION_MAJOR", 1);
    OSDI_VERSION_MINOR = *(uint32_t *)find("OSDI_VERSION_MINOR", 1);
    OSDI_DESCRIPTOR_SIZE = *(uint32_t *)find("OSDI_DESCRIPTOR_SIZE", 1);
    OSDI_NUM_DESCRIPTORS = *(uint32_t *)find("OSDI_NUM_DESCRIPTORS", 1);
    if (OSDI_VERSION_MAJOR != 0 || OSDI_VERSION_MINOR != 4 || OSDI_NUM_DESCRIPTORS > MAX_DESCRIPTORS
        || (size_t)OSDI_NUM_DESCRIPTORS * OSDI_DESCRIPTOR_SIZE > TABLE_BYTES) {
        fprintf(stderr, "osdi_trace: %s is not an OSDI 0.4 library this wrapper can serve\n", TARGET);
        exit(1);
    }
    memcpy(OSDI_DESCRIPTORS, find("OSDI_DESCRIPTORS", 1), (size_t)OSDI_NUM_DESCRIPTORS * OSDI_DESCRIPTOR_SIZE);
    for (uint32_t index = 0; index < OSDI_NUM_DESCRIPTORS; index++) {
        Descriptor *descriptor = (Descriptor *)(OSDI_DESCRIPTORS + (size_t)index * OSDI_DESCRIPTOR_SIZE);
        target_eval[index] = descriptor->eval;
        descriptor->eval = wrappers[index];
    }

    copy_table("OSDI_NATURES", "OSDI_NATURES_LEN", &OSDI_NATURES_LEN, OSDI_NATURES, 32);
    copy_table("OSDI_DISCIPLINES", "OSDI_DISCIPLINES_LEN", &OSDI_DISCIPLINES_LEN, OSDI_DISCIPLINES, 40);
    copy_table("OSDI_ATTRIBUTES", "OSDI_ATTRIBUTES_LEN", &OSDI_ATTRIBUTES_LEN, OSDI_ATTRIBUTES, 24);
    target_limits = find("OSDI_LIM_TABLE", 0);
    uint32_t *limits = find("OSDI_LIM_TABLE_LEN", 0);
    OSDI_LIM_TABLE_LEN = limits ? *limits : 0;
    if (OSDI_LIM_TABLE_LEN > 32) {
        fprintf(stderr, "osdi_trace: too many limit functions\n");
        exit(1);
    }
    if (target_limits)
        memcpy(OSDI_LIM_TABLE, target_limits, OSDI_LIM_TABLE_LEN * sizeof(LimFunction));
    target_log = find("osdi_log", 0);
}
