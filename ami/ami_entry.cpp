// ami_entry.cpp: the exported IBIS-AMI entry points (AMI_Init, AMI_GetWave, AMI_Close).
//
// Generic: nothing here knows the device. The device's model (ami_model.h: make_model and
// ami::Model, in trimlevel_model.cpp) is set up by AMI_Init and run by AMI_GetWave; every
// exception it or this file throws is caught here and returned as a refusal (return value 0)
// with its message, so that no C++ exception crosses into the simulator.
#include <exception>
#include <memory>
#include <new>
#include <string>

#include "ami_model.h"

namespace {

std::string fail_msg;          // the message of a refused AMI_Init (no handle to hold it)
std::string fail_out = std::string("(") + ami::ROOT_NAME + ")";

// One instance: the model and the strings whose pointers AMI_Init and AMI_GetWave hand out.
struct Instance {
    std::unique_ptr<ami::Model> model;
    std::string out;            // AMI_parameters_out
};

char *cstr(std::string &s) { return &s[0]; }

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
              void **AMI_memory_handle, char **msg) {
    (void)aggressors;
    if (AMI_memory_handle) *AMI_memory_handle = nullptr;
    std::string err;
    std::unique_ptr<Instance> inst;
    try {
        inst.reset(new Instance());
        inst->model = ami::make_model(ami::InitArgs{row_size, sample_interval, bit_time, AMI_parameters_in});
        if (!impulse_matrix) throw ami::Refusal("no impulse matrix");
        if (!AMI_memory_handle) throw ami::Refusal("no memory handle to return");
        inst->model->filter_impulse(impulse_matrix, row_size);
        inst->out = std::string("(") + ami::ROOT_NAME + ")";
    } catch (const ami::Refusal &e) {
        err = e.what();
    } catch (const std::bad_alloc &) {
        err = "out of memory";
    } catch (const std::exception &e) {
        err = std::string("internal error: ") + e.what();
    } catch (...) {
        err = "internal error";
    }
    if (!err.empty()) {
        try {
            fail_msg = std::string(ami::ROOT_NAME) + ": error: " + err;
        } catch (...) {
            return 0;
        }
        if (msg) *msg = cstr(fail_msg);
        if (AMI_parameters_out) *AMI_parameters_out = cstr(fail_out);
        return 0;
    }
    Instance *m = inst.release();
    *AMI_memory_handle = m;
    if (msg) *msg = const_cast<char *>(m->model->message().c_str());
    if (AMI_parameters_out) *AMI_parameters_out = cstr(m->out);
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory) {
    if (!AMI_memory || !wave || wave_size < 0) return 0;
    Instance *m = static_cast<Instance *>(AMI_memory);
    try {
        m->model->get_wave(wave, wave_size);
    } catch (...) {
        return 0;
    }
    if (clock_times) clock_times[0] = -1.0;   // a transmitter recovers no clock
    if (AMI_parameters_out) *AMI_parameters_out = cstr(m->out);
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Instance *>(AMI_memory);
    return 1;
}

}  // extern "C"
